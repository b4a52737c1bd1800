# Limiter tail against the vbt corner spread

## What failed

With the bias block in place of ideal references, two 1 mA tails reached VCE 1.51 V at 3.6 V, 125 C (bcs), over the 1.5 V limit. The same run had the tail at VBC 221 mV at 3.0 V, -40 C (wcs). This was a design run, outside the committed benches, of the schematic limiter with the core as the load and 700 mV in.

## Cause

The tail's collector is the pair's shared emitter, which is highest at the input peak and lowest at the crossings. Its VCE at the peak plus its VBC at the crossing equals the emitter's range plus the tail's own Vbe, whatever vin is. The emitter spans about 0.7 V between 3.0 V, -40 C and 3.6 V, 125 C. On top of that, vbt follows the rppd corner because the reference current is fixed, so it sits at 1.28 V at slow_cold and 1.05 V at fast_hot. The wcs tail is then nearest saturation when cold, and the bcs tail has the least emitter drop when hot.

vin's law cannot help much. Without a constant term, a VCC slope above about 0.51 puts vin too high at 3.6 V, 125 C whenever it is high enough at 3.0 V, -40 C.

## Fix

- The tail is four Nx=1 devices at 0.5 mA, each with 687 ohm of rppd. At half the current density their Vbe is about 35 mV lower, which lowers the tail's VCE by the same amount and leaves its VBC unchanged.
- vin needs k = 0.50 in the bias block's law (1 - k) VCC + k Vbe, which is 0.5 VCC + 0.5 Vbe, instead of k = 0.486. That gives vin 1.94 V at 3.0 V, -40 C, 2.06 V at 3.3 V, 27 C and 2.16 V at 3.6 V, 125 C (bcs).

With both, the tail is at VCE 1.433 V at 3.6 V, 125 C (bcs) and VBC 238 mV at 3.0 V, -40 C (wcs), in design runs with a copy of the bias block at k = 0.50. With k = 0.486 the limiter_swing bench gave VCE 1.473 V at fast_hot, 3.6 V, and 274 mV on the pair at slow_cold, so the bias block now uses k = 0.50.
