# A start run cut short could pass

## What failed

The start post judged each state's file up to its last line. A state that never settles scores its own length in input cycles plus one, so a file cut after 20 input cycles (a crashed or stopped ngspice) would have scored 21 and met the 24-cycle limit of start_8_states.

## Cause

Nothing compared the file's last time with the run's stop time, and the post did not see whether ngspice had exited cleanly.

## Fix

benches/start.py fails the bench when any state's ngspice exits non-zero or logs an error, and prescaler_meas.post.start_state fails a file that ends before the deck's stop time (91 input cycles). tests/test_start.py runs the bench on a stand-in ngspice with one state failing, one cut at 70 cycles and one cut at 10 cycles, and each fails.
