# First cut of the limiter's second stage

## What failed

The first cut of the second stage had 107 ohm rppd loads, a 333 ohm common-mode resistor with its bleed, output followers at 1.0 mA on a shared 294 ohm collector resistor, and first-stage followers at 0.5 mA. With the extracted core as the load (limiter_gain and limiter_swing at slow_hot, stress at slow_hot) it gave:

- 8.6 dB to ckp and 5.7 dB to k1p at 24 GHz, 13.9 GHz of bandwidth, and 34.8 mV per side at k1p for 40 mV in, against 50 mV;
- only 56.8 mV per side at 700 mV in, so the clock was hardly limited;
- its output followers at VCE 1.71 V at 3.6 V;
- the first pair still at 401 mV of forward VBC at 3.0 V, 125 C.

## Cause

Each follower in the chain lost 2.9 to 3.5 dB at 24 GHz at slow_hot: the 0.5 mA followers drive the coupling into about 55 fF of pair input, the output followers about 80 fF of clock lines and core inputs. The 107 ohm loads gave the second pair 6.3 dB at 24 GHz but a swing of only 0.21 V. The output followers' collector resistor dropped 0.3 V less than the load top, so a low base put the follower at top - cf + dV + Vbe, and its emitter fell further while it slewed.

## Fix

- Loads of 237 ohm (dV 0.47 V), which limit the clock at 700 mV to 136 mV per side at fast_hot and leave 40 mV in short of full limiting.
- Neutralization of 13.5 fF on the second pair, 1.8 dB at slow_hot.
- The collector resistor now drops what the load top does (359 ohm at 2 mA), with 600 fF to VCC, so the followers sit at VCE 1.2 to 1.4 V.
- The second pair's own reference, and the first stage's loads and bleed reworked for VBC at 125 C (limiter-second-tail-reference.md, limiter-hot-vbc.md).

The clock_swing bench now gives 55.3 mV per side at slow_hot for 40 mV in (doc/blocks/limiter.md).
