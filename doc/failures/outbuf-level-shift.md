# Output buffer level shift into the pair's base current

## What failed

The first DC-coupled buffer put a 14.8k and 9.9k divider between EF2's output and the lift node, straight onto the pair bases, with a 1.5k pull-down on EF2, a 390 ohm collector resistor for both EF2s and six pair devices per side over four vbt tails and a 540 ohm resistor. The outbuf_amp bench (schematic) gave:

- a DC ratio of 0.21 at tt and 0.13 at slow_hot, against 0.40 from the resistors, so the first high half after a held state reached only 47 % of the settled amplitude at slow_hot;
- EF2 at VCE 1.57 V already at 3.0 V, -40 C, and at 443 mV forward VBC at fast_hot;
- 10.2 mA at tt, against 8.7 mA for the coupled buffer.

## Cause

Two Vbe under the collector-level input leave EF2's output near 1.0 V at 3.0 V, -40 C, while a vbt tail needs the pair emitters above about 1.05 V. The pair bases can only reach that from a node near VCC, through a divider whose DC path also sets how much of a held state reaches the pair. The on side of the pair draws several uA more base current than the off side, and the divider's 6k turned that into a differential error of about half the signal (estimated from the DC ratio, largest at slow_hot where beta is lowest).

EF2's current follows its resistor pull-down and doubles from 3.0 V, -40 C to 3.6 V, 125 C, so one collector resistor could not hold both its VCE at 3.6 V, -40 C and its VBC at 3.6 V, 125 C.

## Fix

- The divider went to 5.41k and 3.23k (2.0k seen from the base), which holds the DC ratio at 0.28 (0.21 at slow_hot) for 0.38 mA of lift current at 3.0 V, -40 C.
- EF2's collectors share a diode-connected npn13G2, so they sit one Vbe under VCC at every current.
- Four pair devices per side, 150 fF of C1, five vbt tails and a 2.64k resistor gave the amplitude back for 8.5 mA at tt.

Without the tail resistor the pair reached VCE 1.484 V at fast_hot in outbuf_amp. The tail resistor and a 164 ohm resistor in the lift, which raises the pair emitters at 3.6 V, brought it to 1.41 V. With 100 fF of C1 instead of 150 fF, div24 gave only 191 mV at slow_hot.
