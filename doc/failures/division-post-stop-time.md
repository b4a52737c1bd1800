# A division file cut short still passed

## What failed

prescaler_meas.post divide took the file's last time point as the end of the judged window. A wrdata file cut after 70 of the deck's 91 input cycles still holds the 67-cycle window, so it scored 0.0000 % and the post exited 0.

## Cause

The post had no way to know where the deck stops. A file cut short by a crash, a full disk or an interrupted run looked like a short deck.

## Fix

Every post line in signoff/prescaler.toml and signoff/core.toml states the deck's stop time with --stop, written exactly as the deck's tran line writes it (benches/make_decks.py, stop_text). divide and start fail when a file ends more than one of its own time steps before it, and the judged window ends at the stop time. tests/test_decks.py checks every post line against its deck's tran line, and tests/test_post.py holds the 70-cycle cut, which must fail, and a cut start state. The model bench's transistor and model runs pass their stop times to the same judge.
