# Output buffer saturation at 3.0 V, -40 C

## What failed

The first buffer coupled the whole latch swing into EF2, used three pair devices per side and a 0.5 V common-mode resistor. At slow_cold (3.0 V, -40 C) the outbuf_amp bench (schematic) gave a forward base-collector bias of 342 mV on the output pair and 316 mV on the tail.

## Cause

There are two causes.

- The coupling caps charge at the operating point with the last latch in one state. When the input first toggles, the pair base that was low rises by the whole swing above its settled level, and the coupling takes about 1 ns to settle. The pair's VBC peaked in these first cycles. Settled, it was 172 mV.
- The tail's collector is the pair's shared emitter, which is lowest at the crossing, at vck less Vbe of half the tail current per device. At 1.2 mA per device and wcs this is 0.95 V below vck, so the tail sat at VBC 307 mV even when settled.

## Fix

- A 50 fF shunt cap after the 150 fF coupling cap passes 0.7 of the swing, which cuts the first-cycle overshoot. This also keeps the tail below VCE 1.45 V at fast_hot, 3.6 V, where the overshoot lifts the shared emitter.
- Six pair devices per side and EF2 at 0.35 mA instead of 0.8 mA raise the shared emitter at the crossing by about 45 mV.
- The common-mode drop went from 0.5 V to 0.3 V and the loads from 120 to 150 ohm. This keeps the amplitude above 200 mV with the smaller drive and moves the collectors up.

An intermediate version with 0.6 of the swing and 120 ohm loads gave only 199 mV at slow_hot. With 0.7 the amplitude was 236 mV or more at every corner, and VBC was 244 mV (tail) and 191 mV (pair) at slow_cold. The tail was later split (see outbuf-pair-vce-bcs-cold.md).
