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
* rsil follows kT/q (+3100 ppm/K), so the pair's gain holds up at 125 C where the clock is smallest.
* At 700 mV in the on device's forward VBC grows with dV, and at 3.0 V, 125 C it is set by these
* loads and the top's level: 150 ohm gave 400 mV there, 103 ohm gives about 235 mV.
xrlp top cp gnd rsil w=1u l=14u b=0  $ 103 ohm at 27 C, dV 0.3 V at 2 mA, 125 C (wcs)
xrln top cn gnd rsil w=1u l=14u b=0

* COMMON-MODE DROP
* The pair's collectors must follow vin, which rises half as fast as VCC. The tail and follower
* currents alone drop 0.5 V at 3.0 V, -40 C (wcs). A bleed that starts near 2.5 Vbe adds the
* slope, 0.47 V to 0.57 V of top - vin from 3.0 V to 3.6 V at -40 C, for 1.0 mA at 3.3 V, 27 C.
xrcm vcc top gnd rppd w=2.5u l=1.38u b=0  $ 168 ohm
xrbl top bl1 gnd rppd w=2u l=1.6u b=0  $ 238 ohm
* Two Vbe multipliers of 1.32 each keep every device under VCE 1.25 V, where one multiplier
* of 2.6 would see 2.4 V at -40 C. Their upper resistors are rsil with the value of the former
* rppd ones at -40 C, so the knee rises with temperature. The bleed then draws 0.3 mA less at
* 27 C, and at 3.0 V, 125 C it is nearly off and the top sits 70 mV higher, where the pair's
* VBC is tightest.
xqm1 bl1 bm1 bl2 gnd npn13G2 Nx=1
xrma1 bl1 bm1 gnd rsil w=1u l=177u b=0  $ 1.26k at 27 C, 1.0k at -40 C
xrmb1 bm1 bl2 gnd rppd w=1u l=12u b=0
xqm2 bl2 bm2 gnd gnd npn13G2 Nx=1
xrma2 bl2 bm2 gnd rsil w=1u l=177u b=0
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
* Collectors sit on the load top, so a follower never sees more than dV + Vbe. They drive only
* the second stage's coupling, about 50 fF. 1 mA gave 1 dB more at 24 GHz, slow_hot, for 3.3 mW.
xqfp top cp o1p gnd npn13G2 Nx=1
xqfn top cn o1n gnd npn13G2 Nx=1
xrpdp o1p gnd gnd rppd w=1u l=12u b=0  $ 3.18k, 0.5 mA at 3.3 V, 27 C
xrpdn o1n gnd gnd rppd w=1u l=12u b=0

* SECOND STAGE COUPLING
* 340 fF against about 40 fF of pair input passes 0.9 of the first stage's clock.
xc2p b2p o1p cap_cmim w=15u l=15u
xc2n b2n o1n cap_cmim w=15u l=15u
cb2p o1p gnd 7f  $ bottom plate estimate, 0.03 fF/um2 of 225 um2
cb2n o1n gnd 7f
xrb2p vin2 b2p gnd rppd w=0.5u l=7.5u b=0  $ 4.0k, 120 MHz corner with the coupling cap
xrb2n vin2 b2n gnd rppd w=0.5u l=7.5u b=0

* SECOND STAGE REFERENCE
* The second pair's bases sit on their own copy of vin's divider, 50 mV above vin at 3.0 V,
* -40 C. On vin itself the pair's 0.5 mA devices put its tail at 297 mV forward VBC at 3.0 V,
* -40 C with 220 uA of reference current, and its base current moved vin by 20 mV at 125 C.
xrr2a vcc vin2 gnd rppd w=0.5u l=25.5u b=0  $ 13.4k
xrr2b vin2 r2d gnd rppd w=0.5u l=29.8u b=0  $ 15.6k
xqr2d r2d r2d gnd gnd npn13G2 Nx=1
xcvin2 vin2 gnd cap_cmim w=20u l=20u  $ 600 fF

* SECOND PAIR
* Two devices per side: one gave 1.2 dB less at 24 GHz, slow_hot, through its own re, and three
* or four loaded the coupling and gave 0.3 and 1.0 dB less.
xq2p1 c2n b2p e2 gnd npn13G2 Nx=1
xq2p2 c2n b2p e2 gnd npn13G2 Nx=1
xq2n1 c2p b2n e2 gnd npn13G2 Nx=1
xq2n2 c2p b2n e2 gnd npn13G2 Nx=1

* SECOND LOADS
* rppd is flat in temperature, so the swing at 700 mV in, which sets the largest clock, moves
* only with the resistor corner. dV 0.47 V keeps 40 mV in within about 60 % of full limiting at
* slow_hot, and the clock at 700 mV under 140 mV per side at fast_hot.
xr2lp top2 c2p gnd rppd w=3u l=2.5u b=0  $ 237 ohm
xr2ln top2 c2n gnd rppd w=3u l=2.5u b=0

* SECOND NEUTRALIZATION
* Larger than the two devices' base-collector capacitance, so it also cancels part of the
* coupling's load. It adds 1.8 dB at 24 GHz at slow_hot and 0.9 dB at fast_hot, which narrows
* the spread between the smallest and the largest clock. No peaking in the ac response and no
* oscillation with the input at rest, at every corner.
xcn2p c2n b2n cap_cmim w=3u l=3u  $ 13.5 fF
xcn2n c2p b2p cap_cmim w=3u l=3u
cbn2p b2n gnd 0.3f  $ bottom plate estimate
cbn2n b2p gnd 0.3f

* SECOND COMMON-MODE DROP
* The same law and rsil multipliers as the first stage, for the same window: top2 - vin2 of
* 0.42 V at 3.0 V, -40 C holds the on device's VBC, and 0.53 V at 3.6 V the off device's VCE.
xr2cm vcc top2 gnd rppd w=1u l=0.65u b=0  $ 229 ohm
xr2bl top2 d1 gnd rppd w=1u l=1.5u b=0  $ 450 ohm
xq2m1 d1 dm1 d2 gnd npn13G2 Nx=1
xr2ma1 d1 dm1 gnd rsil w=1u l=149.2u b=0  $ 1.06k at 27 C, 0.84k at -40 C
xr2mb1 dm1 d2 gnd rppd w=1u l=12u b=0
xq2m2 d2 dm2 gnd gnd npn13G2 Nx=1
xr2ma2 d2 dm2 gnd rsil w=1u l=149.2u b=0
xr2mb2 dm2 gnd gnd rppd w=1u l=12u b=0
xcdec2 top2 vcc cap_cmim w=20u l=20u  $ 600 fF
cbdec2 vcc gnd 12f  $ bottom plate estimate

* SECOND TAIL
xq2t1 e2 vbt e2t1 gnd npn13G2 Nx=1
xq2t2 e2 vbt e2t2 gnd npn13G2 Nx=1
xq2t3 e2 vbt e2t3 gnd npn13G2 Nx=1
xq2t4 e2 vbt e2t4 gnd npn13G2 Nx=1
xr2t1 e2t1 gnd gnd rppd w=1u l=2.4u b=0  $ 687 ohm
xr2t2 e2t2 gnd gnd rppd w=1u l=2.4u b=0
xr2t3 e2t3 gnd gnd rppd w=1u l=2.4u b=0
xr2t4 e2t4 gnd gnd rppd w=1u l=2.4u b=0

* OUTPUT FOLLOWERS
* The shared collector resistor drops about what the second load top does, so a follower sits
* near VBC 0 with its base high and at dV + Vbe when low. The clock lines to the core
* (15 fF with the top's estimate) cost 5 mV of the smallest clock at slow_hot, and 0.88 mA
* per side instead of 1.0 mA would cost 4 mV more. The cap keeps cf still when one
* follower slews the core's 65 fF at 700 mV in.
xrcf vcc cf gnd rppd w=1u l=1.15u b=0  $ 359 ohm
xcdecf cf vcc cap_cmim w=20u l=20u  $ 600 fF
cbdecf vcc gnd 12f  $ bottom plate estimate
xq2fp cf c2p ckp gnd npn13G2 Nx=1
xq2fn cf c2n ckn gnd npn13G2 Nx=1
xr2pdp ckp gnd gnd rppd w=1u l=5.4u b=0  $ 1.46k, 1.0 mA at 3.3 V, 27 C
xr2pdn ckn gnd gnd rppd w=1u l=5.4u b=0

* WIRE LOAD ESTIMATES
cwbp bp gnd 2f
cwbn bn gnd 2f
cwe e gnd 3f
cwcp cp gnd 3f
cwcn cn gnd 3f
cwtop top gnd 2f
cwo1p o1p gnd 3f
cwo1n o1n gnd 3f
cwb2p b2p gnd 2f
cwb2n b2n gnd 2f
cwe2 e2 gnd 3f
cwc2p c2p gnd 4f
cwc2n c2n gnd 4f
cwtop2 top2 gnd 2f
cwcf cf gnd 2f
cwvin2 vin2 gnd 3f
cwckp ckp gnd 5f
cwckn ckn gnd 5f

.ends limiter
