# No core sizing holds every row with its drawn wiring doubled

## What failed

With every wiring capacitor of the extraction doubled (`make wireload`, k = 2), the adopted core fails ten row and corner pairs (doc/wireload.md). Two other sizings were drawn, extracted and run the same way, each on its own copy of the project (`make layout`, then `python3 tools/wireload.py 1 2`):

| sizing | power at tt | misses at k = 1 | misses at k = 2 |
|---|---|---|---|
| adopted: 1.8 mA, loads 106 ohm (M1 115 ohm), 190 mV swing | 111.2 mW | none | div24_100mv, div24_40mv, div24_duty, start_8_states, start_core_settle at slow_hot; div30_100mv at slow_cold and slow_hot; core_free_running at tt, slow_cold and slow_hot |
| 2.4 mA, tails of 250 ohm, loads 80 ohm (M1 86 ohm), rcm 20 ohm, track resistor 9 ohm | 121.1 mW | div24_40mv, start_8_states, start_core_settle at slow_hot and fast_hot | div24_40mv, start_8_states, start_core_settle at fast_hot; div30_100mv at slow_hot |
| 1.8 mA, loads 90 ohm (M1 98 ohm), about 160 mV swing | 111.2 mW | div24_40mv at fast_hot | div30_100mv at slow_hot |

In the third sizing, start at fast_hot and core_free at tt did not run at either k: ngspice found no operating point in the bias mirror (timestep too small on xqref).

## Cause

The ring's free-running frequency spreads by 1.36 from slow_hot to fast_hot, and doubling the wiring slows it by 0.77. A core fast enough at slow_hot with twice the wiring free-runs at 6.6 to 7.2 GHz at fast_hot with the wiring as drawn, and there the ring slips at 40 mV: samples and states divide by 5 or do not settle. div30_100mv at slow_hot failed at k = 2 in all three, so it needs more again. The first attempt also reached 121 mW of the 125 mW row.

## Fix

Not found. The adopted sizing holds every row at the extraction, and the k = 1.5 and k = 2 misses stay listed in signoff/pending. A margin of twice the wiring needs a core whose speed spreads less over the corners (tail currents that fall at fast_hot), or more clock at the clock-pair bases from a limiter with the 35 GHz of bandwidth the plan budgeted.
