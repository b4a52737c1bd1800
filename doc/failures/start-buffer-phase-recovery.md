# Output buffer recovery drifts the edge phase past the start limit

## What failed

Once settling was judged by the lock rule (rising edges within 0.1 input periods peak to peak over ten output periods), start_8_states scored 24.73 input cycles at slow_hot against the limit of 24. The run was `signoff sim signoff/prescaler.toml start --corner slow_hot` on the schematic, with 91-cycle runs. The core's own output settled on its first or second rising edge from every state. The same circuit had scored 20.76 cycles under the earlier rule, which allowed 0.1 input periods either side of the mean phase over four periods.

| corner | settle_cycles (pins) | core_settle_cycles (divp - divn) |
|---|---|---|
| tt | 17.28 (state 010) | 5.95 |
| slow_cold | 20.49 (state 101) | 5.98 |
| slow_hot | 24.73 (state 111) | 6.13 |
| fast_hot | 15.22 (state 000) | 5.93 |

## Cause

The forced state holds S3 static while the operating point is found, so the output buffer's coupling caps charge to one side (see outbuf-coupling-settle). While they recover, the output's offset decays and the rising edges at the pins slide by 0.25 to 0.38 input periods (10 to 16 ps at slow_hot), with a time constant near 10 input cycles. The pins count six input periods per output period from their first edge, but their phase stays within the band only from the third or fourth edge on.

The division runs met the same drift when they started from a full-swing forced state. At 30 GHz, slow_hot, it used 0.087 of the 0.1 band inside the judged window and gave 0.57 % period error.

## Fix

The buffer itself is not changed here. An output buffer whose pins are right from the first core edge (DC coupling, or a coupling that holds its charge) removes the drift, and start_core_settle now judges the core alone, at most 12 input cycles. The division decks force each latch's outputs only 40 mV apart about mid-swing, which still decides the ring's state but leaves the buffer's coupling near its running charge. At div30, slow_hot, that brought the phase spread in the window down to 0.026 input periods and the period error to 0.17 %.
