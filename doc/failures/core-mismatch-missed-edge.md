# A mismatch sample divided by 7 at 40 mV

## What failed

With the 1.8 mA latches on the extracted core, div24_40mv at slow_hot divided correctly on 19 of its 20 mismatch samples, but sample 5 scored 100 %: its output edges came every 7 input cycles. The same samples all divided at 100 mV in, and the nominal circuit divided down to 18 mV.

## Cause

At 40 mV in, the limiter hands the core 40 mV per side at slow_hot, and the followers passed only 25 mV per side to the clock-pair bases, a loss of 3.7 dB at 24 GHz. The followers ran at 0.8 mA into 17 to 21 fF of drawn clock line and the heavier clock bases of the 1.8 mA latches, behind 150 fF coupling caps. Against so small a clock, the offsets of a follower pair and of a latch's clock devices in this sample left one phase too short for a latch to switch once every six cycles.

## Fix

The followers run at 1.2 mA, with 200 fF coupling caps. The loss falls to 2.8 dB, and all twenty samples divide at slow_hot, the worst at 0.065 %. This costs 7.7 mW at tt (109.8 mW in all).
