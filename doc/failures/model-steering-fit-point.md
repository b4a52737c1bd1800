# The steering factor was fitted where the model is judged

## What failed

The model's steering factor was bisected until the model's latch edges matched the drawn core's under a 24 GHz clock, and model_agreement compares the model with the transistors at 24 GHz. The agreement followed the factor almost one for one (1.0 gave 6.15 dB off, 1.715 gave 1.49 dB), so the row said little. The one point outside the fit, 30 GHz, missed by 3.65 dB (doc/sensitivity.md, extracted, tt).

## Attempts

All on the model bench or the model_curve bench with the drawn core's extraction, against the transistors' 7.49 to 7.55 mV at 24 GHz and 2.23 to 2.25 mV at 30 GHz at tt:

- core_edge at 16 GHz, 50 mV per side: factor 1.811 at tt, 0.83 dB at 24 GHz and 3.14 dB at 30 GHz. At slow_hot and fast_hot the core's edges (43.9 and 38.7 ps) lay outside what any factor from 1 to 6 gives the model (28.6 to 43.2 and 17.7 to 33.0 ps), so the bench stopped. At fast_hot S1 took 55 to 60 ps: the slow clock leaves a shoulder in its edges.
- 16 GHz at 25 mV per side: the model's edges at tt no longer grew with the factor, and the core's 39.0 ps lay outside them.
- 20 GHz at 50 mV per side: the same factor as at 16 GHz at tt (1.811) and 1.264 at slow_hot, but fast_hot's 36.9 ps still lay outside the model's 17.0 to 34.6 ps.
- 16 GHz at 50 mV per side with a second time constant for the slaves, fitted to the core's slave to master edge ratio (35.3 against 28.3 ps at tt): factor 1.771, 0.98 dB at 24 GHz, and the 30 GHz figure did not move (1.566 mV).

## Fix

core_edge runs at 16 GHz with 100 mV per side, whose edges are clean at every corner (16.8 to 26.3 ps). The factor is 1.73 to 2.36 over the corners, and at tt the model is 0.45 dB from the transistors at 24 GHz and 2.62 dB at 30 GHz (model bench, tt, extracted core). The bench stops if core_edge's clock is within 5 % of a compared frequency.

## With the two-stage limiter

The second limiter stage doubles the clock at the core, and the transistors' minimum input falls to 2.239 mV at 24 GHz and 0.740 mV at 30 GHz (`make sensitivity`, model bench at tt, extracted core). Fitted the same way (factor 1.928 at tt), the model gives 2.065 mV (0.70 dB) and 0.459 mV (4.16 dB), so model_agreement_30 misses its 3 dB and stands in signoff/pending. The attempts above were made on the one-stage limiter; none was repeated on the two-stage one.
