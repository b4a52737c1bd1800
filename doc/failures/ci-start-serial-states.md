# The start bench ran its eight states in series

## What failed

CI's longest pole was the start bench. Its deck ran the eight forced flip-flop states one after another in one ngspice, with alterparam and reset between them, so every corner and every rerun of start_8_states under a planted fault waited for eight transients in a row. In CI that took 185 to 267 s per corner. With `signoff sim signoff/prescaler.toml start` on the extracted core (the two slow corners at the same time), it took 119.5 s of wall time and 120.0 s of CPU time at slow_cold, and 153.6 s and 154.1 s at slow_hot.

## Cause

The states are independent runs, but a plain deck is one ngspice process, and ngspice runs on one thread here (num_threads=1).

## Fix

start is now a command bench (benches/start.py). It writes one deck per state from make_decks.start_deck, runs the eight as parallel ngspice processes in their own folders, and judges each file with the same start measurement code. Every state gave the same figures as before to the last printed digit. The same runs now take 24.0 s of wall time at slow_cold and 29.7 s at slow_hot.

| corner | wall, series | wall, parallel | CPU, series | CPU, parallel |
|---|---|---|---|---|
| slow_cold | 119.5 s | 24.0 s | 120.0 s | 145.0 s |
| slow_hot | 153.6 s | 29.7 s | 154.1 s | 188.3 s |

The CPU time rises by about a fifth because eight simulations at once slow each other down on the shared caches and memory. State 000 at slow_hot took 16.6 s of CPU time run alone and 23.3 s among the eight. Loading the models eight times costs little beside that.
