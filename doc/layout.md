# Divider core layout

The divider core (divcore: three clock follower pairs and six latches) is drawn by a short gdstk script, and every row of the prescaler is simulated on its extraction. `make layout` builds it from source in two steps:

1. layout/devices.py reads every rppd, rsil and cap_cmim of the core's subcircuits and draws each size once through the kit's PCells in $PYTHON_EXE (one process per PCell), into build/gds/devices.gds.
2. layout/divcore.py places those cells with the kit's fixed npn13G2 and ptap1 cells from sg13g2_pr.gds, draws every wire and writes build/gds/divcore.gds, with one top cell.

The script takes each device's size and count from the schematic, so a resized resistor or an added tail device reaches the layout on the next `make layout`. It places devices by rule and draws each wire by hand-set coordinates; it has no general router. No GDS is committed, and doc/layout.png is drawn from the built GDS by layout/plot.py (`make layout-plot`).

![divider core](layout.png)

## Floorplan

The masters M1 to M3 sit in the upper row, flipped top to bottom, and the slaves S1 to S3 in the lower row, flipped left to right. Each master faces its slave across a channel, so the loads and data pairs of both rows face the channel and the tails and gnd lie on the outer edges. M1 is the majority latch, whose second pair row (the A and B pairs) makes it the tallest cell.

| cell | content | size |
|---|---|---|
| latch | loads, track pair, cross-coupled hold pair, three clock devices, two tails | 26.8 um wide |
| latch_fix | loads, three input pairs and the hold pair in two rows, five clock devices, two tails | 33.9 um wide |
| follower | two coupling caps over two emitter followers, bias and pull-down resistors | 24.2 um by 25.8 um |
| divcore | three columns of master, follower and slave | 106.3 um by 114.2 um |

Inside a latch the left half carries qn and the right half qp, and every differential pair is a mirror image about the cell's centre line. The hold pair sits in the middle of the lowest pair row, so its cross-coupling crosses over once at the centre, one net on Metal2 over Metal3 and the other the reverse.

The followers sit in the channel, one per column. Each emitter rises on Metal2 and joins its clock line halfway between the master's and the slave's clock tracks, so the two branches from a follower to its latches have the same length. The clock input enters at the left edge and splits at one point into three branches of equal length, the middle one returning along its own track, which land on the coupling caps' bottom plates.

## Wiring rules

- The cells use Metal1 to Metal3, and Metal4 only for their pin pads.
- Between cells, Metal4 runs vertical. Long data runs are horizontal on Metal5 below the coupling caps, and no data track lies beside its own complement: vcc, gnd and vfb tracks sit between the pairs. The clock tree and the short master jogs run on Metal3 under the caps, with the two clock polarities kept apart by the jog track.
- vbt and gnd run on Metal5 along the outer edges of both rows and meet the ports at the left edge with vcc.
- Every port and every inner net that a bench probes (m1p to m3n, q1p to q2n, k1p to k3n) is labelled on metal in the top cell, so start's .ic and the stress bench's probes reach the extracted netlist.

## Checks and figures

signoff/core.toml signs off the core alone: drc, lvs, pex and the core_div24 row (24 GHz, 100 mV differential on the clock inputs through 100 ohm per side, with the bias block and the output buffer as loads). Its goals hold the core within the 120 um by 120 um budget. `python3 layout/cellcheck.py CELL` runs drc, lvs and pex on one cell alone while the script is being changed.

The extraction (C only) carries about 570 fF of wiring in all. Each net's total, summed over its capacitors to ground and to other nets, is:

| nets | wiring |
|---|---|
| slave outputs (q1p to qn) | 19 to 24 fF |
| clock lines (k1p to k3n) | 17 to 21 fF |
| master outputs (m1p to m3n) | 10 to 12 fF |
| clock inputs (ckp, ckn) | 34 to 35 fF |
| latch emitter nodes (et, eh, ec, ed, ea, eb) | 5 to 9 fF |
| load tops | 3 fF |

These come from `signoff extract signoff/core.toml divcore` on the layout built from this revision. The slave outputs are the longest nets, because M1's majority inputs take S1's and S2's outputs and S3's output closes the ring across the whole core.
