.subckt limiter vcc gnd inp inn ckp ckn vbt vin

* INPUT COUPLING
* bottom plates face the pins, where the 50 ohm source drives them
xcinp bp inp cap_cmim w=20u l=20u  $ 600 fF against about 40 fF of base load
xcinn bn inn cap_cmim w=20u l=20u
cbinp inp gnd 12f  $ bottom plate estimate, 0.03 fF/um2 of 400 um2
cbinn inn gnd 12f

* BASE BIAS
xrbp vin bp gnd rppd w=0.5u l=11.5u b=0  $ 6.0 kohm, 44 MHz corner with the coupling cap
xrbn vin bn gnd rppd w=0.5u l=11.5u b=0

* INPUT PAIR
* four separate instances per side halve the offset from the per-instance area spread
* fT 240 GHz at 0.5 mA, VCE 0.8 V, 27 C (tables/npn13g2_gm_ft.csv)
xqp1 cn bp e gnd npn13G2 Nx=1
xqp2 cn bp e gnd npn13G2 Nx=1
xqp3 cn bp e gnd npn13G2 Nx=1
xqp4 cn bp e gnd npn13G2 Nx=1
xqn1 cp bn e gnd npn13G2 Nx=1
xqn2 cp bn e gnd npn13G2 Nx=1
xqn3 cp bn e gnd npn13G2 Nx=1
xqn4 cp bn e gnd npn13G2 Nx=1

* NEUTRALIZATION
* Each collector feeds the opposite base through about the base-collector capacitance
* of its four devices (6 fF), which cancels most of the Miller load on the input.
xcnp cn bn cap_cmim w=2u l=2u
xcnn cp bp cap_cmim w=2u l=2u
cbnp bn gnd 0.12f  $ bottom plate estimate
cbnn bp gnd 0.12f

* LOADS
* rsil follows kT/q (+3100 ppm/K), so with a constant tail current the gain stays flat in temperature
* dV 0.45 V at slow_hot over 2 VT + I re/n = 69 + 16 mV gives 14 dB below the poles
xrlp top cp gnd rsil w=1u l=20.5u b=0  $ 150 ohm at 27 C, dV 0.30 V at 2 mA
xrln top cn gnd rsil w=1u l=20.5u b=0

* COMMON-MODE DROP
* The pair's collectors must follow vin, which rises half as fast as VCC. The tail and follower
* currents alone drop 0.59 V at 3.0 V, -40 C (wcs). A bleed that starts near 2.5 Vbe adds the
* slope, 0.59 V to 0.80 V from 3.0 V to 3.6 V at -40 C, for 1.2 mA at 3.3 V, 27 C.
xrcm vcc top gnd rppd w=2.5u l=1.08u b=0  $ 140 ohm
xrbl top bl1 gnd rppd w=2u l=1.6u b=0  $ 242 ohm
* Two Vbe multipliers of 1.32 each keep every device under VCE 1.25 V, where one multiplier
* of 2.6 would see 2.4 V at -40 C.
xqm1 bl1 bm1 bl2 gnd npn13G2 Nx=1
xrma1 bl1 bm1 gnd rppd w=1u l=3.6u b=0
xrmb1 bm1 bl2 gnd rppd w=1u l=12u b=0
xqm2 bl2 bm2 gnd gnd npn13G2 Nx=1
xrma2 bl2 bm2 gnd rppd w=1u l=3.6u b=0
xrmb2 bm2 gnd gnd rppd w=1u l=12u b=0
xcdec top vcc cap_cmim w=20u l=20u  $ 600 fF keeps top still at the input crossings
cbdec vcc gnd 12f  $ bottom plate estimate

* TAIL
* Four devices at 0.5 mA drop about 35 mV less Vbe than two at 1 mA, which holds the
* tail under VCE 1.45 V at 3.6 V, 125 C (bcs) with vbt at its lowest.
xqt1 e vbt et1 gnd npn13G2 Nx=1
xqt2 e vbt et2 gnd npn13G2 Nx=1
xqt3 e vbt et3 gnd npn13G2 Nx=1
xqt4 e vbt et4 gnd npn13G2 Nx=1
xrt1 et1 gnd gnd rppd w=1u l=2.4u b=0  $ 687 ohm, 0.34 V at 0.5 mA
xrt2 et2 gnd gnd rppd w=1u l=2.4u b=0
xrt3 et3 gnd gnd rppd w=1u l=2.4u b=0
xrt4 et4 gnd gnd rppd w=1u l=2.4u b=0

* FOLLOWERS
* Collectors sit on the load top, so a follower never sees more than dV + Vbe, and its
* current adds to the common-mode drop. The modest current slews the 700 mV case a little,
* which trims the largest clock more than the smallest.
xqfp1 top cp ckp gnd npn13G2 Nx=1
xqfp2 top cp ckp gnd npn13G2 Nx=1
xqfn1 top cn ckn gnd npn13G2 Nx=1
xqfn2 top cn ckn gnd npn13G2 Nx=1
xrpdp ckp gnd gnd rppd w=1u l=6.1u b=0  $ 1.64 kohm, 0.97 mA per side at 3.3 V, 27 C
xrpdn ckn gnd gnd rppd w=1u l=6.1u b=0

* WIRE LOAD ESTIMATES
cwbp bp gnd 2f
cwbn bn gnd 2f
cwe e gnd 3f
cwcp cp gnd 3f
cwcn cn gnd 3f
cwtop top gnd 2f
cwckp ckp gnd 5f
cwckn ckn gnd 5f

.ends limiter
