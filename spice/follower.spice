.subckt follower vcc gnd ip in op on vfb

* INPUT COUPLING
* bottom plates face the driving side
xcp bp ip cap_cmim w=10u l=10u
xcn bn in cap_cmim w=10u l=10u

* BASE BIAS
xrbp vfb bp gnd rppd w=1u l=7.5u b=0  $ 2 kohm, 300 ps with the coupling cap
xrbn vfb bn gnd rppd w=1u l=7.5u b=0

* FOLLOWERS
* one shared collector resistor drops about 0.13 V, so the followers keep VBC and VCE margin at both supply ends
xrc vcc cf gnd rppd w=4u l=1u b=0  $ 82 ohm at 1.6 mA
xqp cf bp op gnd npn13G2 Nx=1
xqn cf bn on gnd npn13G2 Nx=1
xrep op gnd gnd rppd w=1u l=10u b=0  $ 2.64 kohm, 0.8 mA at vck 2.1 V
xren on gnd gnd rppd w=1u l=10u b=0

.ends follower
