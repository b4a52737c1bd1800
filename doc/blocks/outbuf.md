# Output buffer

The buffer takes the last latch's collector-level output (divp, divn) and drives the synthesizer's 100 ohm differential input in parallel with 50 fF. It is a double emitter follower into a differential pair, DC-coupled, so that a state held by the operating point leaves no charge to recover once the core starts to toggle.

```
 ip --EF1--e1--EF2--e2--+--R1 5.41k--+-- pbp --[4 x npn]--+-- tail --[3 vbt tails + 620]-- gnd
                        +---C1 150f--+                     |
                                     +--R2 3.23k-- lift    outn --290-- cm --9.5-- vcc
 lift = vcc --1.21k-- + --164-- 3 diodes -- gnd, 600 fF        (n side mirrored)
 EF2 collectors share one diode from vcc (c2 = vcc - Vbe)
```

## Levels

Two Vbe under a collector-level signal put EF2's output at 1.0 V at 3.0 V, -40 C, which leaves no room for the pair and a vbt tail. Each pair base therefore sits on a divider between EF2's output and a lift node made of three diodes. The divider passes 0.37 of EF2's level and 0.63 of the lift at DC, and C1 passes about 0.7 of each edge. The lift falls with temperature by three Vbe while the two follower drops rise, so the pair emitters move less over temperature than either. The 164 ohm resistor in the lift lets it climb with VCC, which raises the pair emitters at 3.6 V where the collectors are highest.

The divider's DC path carries a held state's difference at 0.28 of the core swing (0.21 at slow_hot, where the pair's base current through the divider takes more of it). After a forced state the first edge therefore swings the bases from the right side, and the first output half already reaches 75 to 91 % of the settled amplitude. The remaining mismatch between the DC and edge ratios settles with about 0.6 ns.

The EF2 collectors share a diode-connected npn13G2 from vcc, so they sit one Vbe under VCC whatever the follower current. A resistor there either put EF2 at VCE 1.57 V at 3.0 V or at 607 mV forward VBC at fast_hot (see doc/failures/outbuf-level-shift.md).

| corner | lift at its own VCC | lift at 3.6 V |
|---|---|---|
| tt, 3.3 V, 27 C | 2.586 V | 2.682 V |
| slow_cold, 3.0 V, -40 C | 2.567 V | 2.800 V |
| slow_hot, 3.0 V, 125 C | 2.334 V | 2.535 V |
| fast_hot, 3.6 V, 125 C | 2.502 V | 2.502 V |

These are from the outbuf_amp bench (`signoff sim signoff/prescaler.toml outbuf_amp --corner C -j 1`, and `--at vdd=3.6`), with the bias block in place.

## Sizing

- EF1 runs at 0.25 mA (9.1k), since it only drives EF2's base.
- EF2 runs at about 0.55 mA (2.54k), enough to slew C1 in series with the pair's input (about 45 fF) by 0.2 V in 15 ps.
- R1 and R2 set the DC ratio and keep the divider's resistance at 2.0k, so the pair's base current costs only a quarter of the DC ratio. Larger resistors cost less lift current but took half of it at slow_hot.
- Four pair devices per side keep the input near 65 fF, so 150 fF of C1 passes 0.7 of the swing.
- Three vbt tails give 3.6 mA and a 620 ohm rppd resistor about 2.1 mA at tt, 5.7 mA in all, down from 6.4 mA with 463 ohm to pay for the limiter's second stage. The resistor's current is the tail node over rppd, so its part of the common-mode drop follows the loads' sheet resistance and grows with VCC. With five vbt tails and 2.64k the drop moved 90 mV against the pair's emitters between the resistor corners.
- 290 ohm loads and a 9.5 ohm common-mode resistor give 43 ohm of transfer into the 100 ohm load. They keep the on side's low level where 217 and 28 ohm put it at 6.4 mA, which holds the pair between the VBC limit at 3.0 V, -40 C and the VCE limit at 3.6 V. The transfer cannot exceed 50 ohm into 100 ohm, so a 5.0 mA tail would leave about 185 mV at slow_hot (doc/failures/power-second-stage.md).

The buffer draws 8.62 mA at tt (outbuf_amp), 7.00 mA at slow_cold and 10.68 mA at fast_hot, against 8.69 mA at tt for the coupled buffer of the first cut.

## Results

With the 5.7 mA tail, div24 (`signoff sim signoff/prescaler.toml div24 --corner C`, extracted core) gives 229.5 mV at tt, 215.3 mV at slow_cold, 208.4 mV at slow_hot and 225.7 mV at fast_hot, with duty between 49.77 and 49.84 %. The worst buffer device in the stress runs is the pair's forward VBC of 147.3 mV at 3.0 V, -40 C, 220 uA (slow_cold). The block-bench figures below are of the 6.4 mA tail.


Block bench outbuf_amp (bias block in place, collector-level square of 225 mV behind 190 ohm, 4 GHz, first edge at t = 0 from the held state), with the three-tail design:

| corner | amplitude | first high half | duty error | pair VCE at 3.6 V | pair VBC at 3.0 V, -40 C | tail VBC at 3.0 V, -40 C |
|---|---|---|---|---|---|---|
| tt | 252.8 mV | 224.8 mV | 0.21 % | 1.320 V | 92.7 mV | 104.2 mV |
| slow_cold | 230.5 mV | 203.4 mV | 0.24 % | 1.331 V | 136.9 mV | 168.1 mV |
| slow_hot | 221.9 mV | 167.5 mV | 0.09 % | 1.216 V | 136.9 mV | 168.1 mV |
| fast_hot | 268.0 mV | 238.9 mV | 0.22 % | 1.284 V | 44.3 mV | 45.2 mV |

The VCE column is from `--at vdd=3.6` and the VBC columns from `--at vdd=3.0 --at temp=-40` (slow_hot then runs the slow_cold case). The largest buffer VCE at 3.6 V is the tail's at fast_hot, 1.316 V.

The whole-circuit runs below are of the earlier revision with five vbt tails and a schematic core; the signed-off figures of the present design are in the README's results table.

Whole circuit, earlier revision (schematic):

| run | command | result |
|---|---|---|
| start, worst of eight states | `signoff sim signoff/prescaler.toml start --corner slow_hot` | 9.35 input cycles (4.48 to 9.35) |
| start | `--corner slow_cold` | 9.22 input cycles |
| start | `--corner tt` | 6.25 input cycles |
| start | `--corner fast_hot` | 6.18 input cycles |
| div24 amplitude | `signoff sim signoff/prescaler.toml div24 --corner slow_hot` | 203.9 mV |
| div24 amplitude and power | `--corner tt` | 236.7 mV, 88.65 mW |
| div24 amplitude | `--corner slow_cold` | 249.7 mV, duty 49.98 % |
| div24 amplitude | `--corner fast_hot` | 200.5 mV, duty 49.95 % |
| stress, buffer devices | `signoff sim signoff/prescaler.toml stress --corner slow_cold,fast_hot` | tail VBC 239.5 mV at 3.0 V, -40 C (slow_cold), pair VCE 1.396 V at 3.6 V (fast_hot) |

The coupled buffer took 13.5 to 20.8 cycles from the forced states at slow_hot. The core itself settles in 1.1 to 6.1 cycles, and an output rising edge comes once in six input cycles, so 9.35 cycles is the core's settling plus at most one output period.

## Waveforms

Earlier revision, five vbt tails. We dumped tapp/tapn, e1p, e2p/e2n, the pair bases and the pins from the outbuf_amp runs at slow_cold and slow_hot (schematic) and read them over the first half-periods after the held state. Differential values at the middle of each half-period:

| time | slow_cold bases | slow_cold pins | slow_hot bases | slow_hot pins |
|---|---|---|---|---|
| held state | 64 mV | 153 mV | 48 mV | 94 mV |
| first low half | -241 mV | -263 mV | -243 mV | -252 mV |
| first high half | 104 mV | 217 mV | 98 mV | 169 mV |
| second high half | 128 mV | 241 mV | 126 mV | 201 mV |
| settled (2.2 ns) | 161 mV | 257 mV | 156 mV | 226 mV |

The followers copy the input from the first edge (e1p steps 221 mV and e2p 205 mV at slow_cold). The first edge takes the low base 46 mV past its settled high level, because C1 passes 0.72 of the edge while the divider held only 0.28. Every half-period after it crosses zero with the right sign, and the pins show no missing or runt half-period.

## Margins

The first three items are of the earlier revision (schematic core, five vbt tails).

- Amplitude in div24 is 200.5 mV at fast_hot and 203.9 mV at slow_hot, at the 200 mV aim and 50 mV over the 150 mV row. It is the buffer's smallest margin. The block bench gives 236 mV at fast_hot, so the core's own output at bcs and 125 C is smaller than the bench's 225 mV square, and drawn wiring on the core output will take more.
- The three vbt tails reach 168.1 mV of forward VBC at 3.0 V, -40 C in the block bench (slow_cold) with the present design.
- The vbt tails reached 239.5 mV of forward VBC at 3.0 V, -40 C in the whole-circuit stress run, 10 mV under the 250 mV aim and 60 mV under the 300 mV row. With the reference at 220 uA they move with vbt like every tail (see doc/blocks/bias.md).
- The pair stays under VCE 1.41 V at 3.6 V, 40 mV under the 1.45 V aim.
- Start-up no longer depends on the buffer's time constant. A 20 % error in C1 or the divider changes only the first half-period's amplitude.
