# The model's output amplitude did not fall with frequency

## What failed

At 100 mV in, the model's output amplitude was 228.6 to 228.8 mV from 4 to 32 GHz, while the transistors' fell from 258 to 239 mV (doc/output_sweep.md, tt, extracted core). At 4 GHz the two were 1.05 dB apart.

## Cause

The model's buffer was one tanh stage with one pole, its small-signal gain read at 1 GHz and its swing fitted to the DC sweep at 0.38 V. The buffer's level shift has a capacitor across the upper resistor of a divider, so its gain is 0.74 at DC and 1.53 above a few hundred MHz (outbuf_gain, tt). At 4 GHz in, each half period of the output lasts 750 ps, more than twice the level shift's 335 ps, so every edge overshoots before the divider pulls the base back. That overshoot sets the low-frequency amplitude. The DC fit also put the tanh's limit at 328 mV, where the fully switched pair gives 260 mV.

## Fix

outbuf_gain prints the fully switched swing (0.3 V per side), the peak AC gain and the frequency halfway in dB from the DC gain to the peak. The model's buffer puts the level shift's zero and pole ahead of the tanh and takes B from the fully switched swing. The model now gives 250.7 mV at 4 GHz and 223.7 mV at 32 GHz, within 0.59 dB of the transistors at every swept frequency (doc/output_sweep.md, tt).
