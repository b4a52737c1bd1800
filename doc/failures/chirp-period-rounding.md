# The chirp counter passed a wandering output

## What failed

prescaler_meas.chirp rounded each output period to a whole number of input periods on its own. An output whose phase wanders 5 input periods through the chirp has periods of about 6.2 input periods, and a ring free-running at 4.000 GHz through a 22 to 26 GHz chirp has periods of 5.5 to 6.5, so both rounded to 6 and scored 0 slips. model_chirp could hardly fail.

## Cause

A slip is a change of the output's phase to the source, and a period-by-period count only sees it when one period holds most of it.

## Fix

Each output rising edge now gets its phase to the source: the source's edge count since the first judged output edge, less six times the output edges since then. An edge whose phase moves more than half an input period from its reference counts one slip per whole input period moved, and the reference moves with it. The gaps before the first and after the last edge, and stray crossings, count as before. tests/test_chirp.py has the wandering output (5 slips), the free-running ring (8 or more), a divider whose delay grows by 0.35 input periods (0 slips) and a clean divider (0 slips). The old counter scored 0 on the first two. The model's chirp at tt keeps its phase within 0.067 input periods of the first edge's (model bench, tt, extracted core).
