# vfb raised by a lower divider ratio

## What failed

To lift the latch tails' collectors at 3.0 V, -40 C we lowered the vfb divider's ratio k from 0.40 to 0.25 in spice/bias.spice. In the stress runs on the extracted core (`signoff sim signoff/prescaler.toml stress --corner C`) the latch tails' forward VBC at 220 uA came under 300 mV, but the output buffer's tails were then the worst device at 302.5 mV, and at 3.6 V, 125 C (fast_hot) core devices reached VCE 1.61 V.

## Cause

With vfb = (1 - k) VCC + 3 k Vbe, a change of k moves vfb by Δk (VCC - 3 Vbe). VCC - 3 Vbe is 0.38 V at 3.0 V, -40 C (wcs) and 1.32 V at 3.6 V, 125 C (bcs), and a lower k also takes weight off the Vbe term, the only part that falls with temperature. vck therefore rose about four times more where the tails' VCE is tightest than where their VBC is. The buffer's tails hang from vbt and the lift node, not from vfb, so the trial could not help them.

## Fix

The ratio itself now changes with temperature. The divider's top is rsil and half its bottom rhigh, so a = R bottom / (R top + R bottom) is 0.77 at -40 C (wcs), 0.70 at 27 C and 0.61 at 125 C (bcs). vfb rises 64 mV at 3.0 V, -40 C and 27 mV at 3.6 V, 125 C against the old divider (ngspice op runs of the whole circuit, extracted core). A quarter of vbt's degeneration is rsil as well, and the buffer's lift resistor went from 1.21k to 1.04k. The stress runs then gave 274.5 mV at 220 uA, 3.0 V, -40 C (slow_cold). M1's loads later went to 115 ohm (doc/failures/core-mismatch-window.md), and its data pairs are now the worst devices: the stress bench gives 263.1 mV at 200 uA and 293.3 mV at 220 uA at 3.0 V, -40 C (slow_cold), and 1.449 V at 180 uA, 3.6 V (fast_hot), on the extracted core (`signoff sim signoff/prescaler.toml stress --corner C`), see doc/blocks/bias.md.
