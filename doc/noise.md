# Noise of the prescaler

No estimate of the shipped circuit's noise has been made, so this note gives the method and no figures. tools/noise_estimate.py (`make noise`) runs the three benches below at tt (3.3 V, 27 C) and rewrites this note with a table of their figures. ngspice has no periodic noise analysis and its devices are silent in transient, so the prescaler's additive jitter is an estimate from .noise at rest points and the clock slope from a transient.

## Benches

Each bench runs once, one after the other:

| bench | deck | command |
|---|---|---|
| noise_limiter | benches/blocks/noise_limiter.sp | `signoff sim signoff/prescaler.toml noise_limiter --corner tt -j 1` |
| noise_latch | benches/blocks/noise_latch.sp | `signoff sim signoff/prescaler.toml noise_latch --corner tt -j 1` |
| clock_slope | benches/blocks/clock_slope.sp | `signoff sim signoff/prescaler.toml clock_slope --corner tt -j 1` |

## Method

An output edge of divp/divn is set by one crossing of S3's differential clock, so a noise voltage v at its clock pair's bases at that moment moves the edge by v / slope. Two independent parts of v are added in power. The first is what the limiter and the clock follower put on the bases, read at the first clock pair (xcore.k1p, xcore.k1n), where clock_slope also reads the slope. That pair is flip-flop 1's, with five clock bases on a 1.25 mA follower, while S3 is clocked from k3p/k3n, three bases on a 0.8 mA follower, so both figures are k1's and not exactly S3's. The first part includes the base current noise of the latches on that pair. The second is the latch's own noise referred to its clock pair. Both of its clock bases sit on one node, so the differential drive is ideal and its base current noise is not counted twice. The latch rests at a balanced clock (both clock bases at vck) with its data switched, and its outputs are held at mid-swing, where the hold pair is balanced as it is at an output edge. With open outputs a latch at a balanced clock simply follows its data, so it has no rest point that moves with the clock. The differential current into the held outputs carries the track clock device's current and the noise of every device and load at the outputs. It is divided by the clock pair's transconductance at 24 GHz, because the 24 GHz clock is what moves the edge. The latch is the schematic, since the drawn core is flat after extraction. The C-only extraction adds only capacitance, which is noiseless, so the drawn latch has the same noise sources. Both parts are integrated from 1 to 100 GHz, which holds the clock and everything the latch outputs follow (106 ohm against 30 to 40 fF, a pole near 45 GHz by hand). Neither is weighted by that pole, so both lean high. Noise below 1 GHz moves the edges slowly and appears as close-in phase noise instead, L(f) = (2 pi f0 / slope)^2 S_v(f) / 2. Below the 400 MHz corner of the follower's coupling, its two 2 kohm base resistors alone give 8.1 nV/rtHz differential by hand.

Every output edge, rising and falling, carries its own sigma_t, so both edges count. The output phase is sampled at 2 f0 and is white up to f0, which gives S_phi = (2 pi f0 sigma_t)^2 / f0 and L = S_phi / 2 = 2 pi^2 f0 sigma_t^2 with f0 = 4 GHz. A phase detector that uses only the rising edges sees 3 dB more.

## Left out

- The output buffer's noise, which adds to the edges at outp/outn.
- The bias's noise beyond what reaches the differential clock and outputs at the rest points. A slow change of the tail currents moves the latch delay and the limiter's gain, which .noise cannot show.
- Flicker noise and its upconversion. The band starts at 1 GHz, and a rest-point .noise mixes nothing to the carrier.
- Cyclostationary noise. Shot noise follows each device's current through the cycle, while .noise sees only the rest point and the transient sees noise only as a mean.
- The 50 ohm source's own noise (noiseless in the bench, since it belongs to the VCO), the supply's noise, mismatch and the other corners.
- The noise of the latches other than S3, which reaches an output edge only when its data arrives late.
