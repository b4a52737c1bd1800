.subckt follower vcc gnd ip in op on vfb

* INPUT COUPLING
* bottom plates face the driving side
* 200 fF against the follower's input at 24 GHz passes 0.9 of the limiter's clock
xcp bp ip cap_cmim w=11.5u l=11.5u
xcn bn in cap_cmim w=11.5u l=11.5u

* BASE BIAS
xrbp vfb bp gnd rppd w=1u l=7.5u b=0  $ 2 kohm, 400 ps with the coupling cap
xrbn vfb bn gnd rppd w=1u l=7.5u b=0

* FOLLOWERS
* one shared collector resistor drops about 0.13 V, so the followers keep VBC and VCE margin at both supply ends
* Each follower drives 17 to 21 fF of clock line and three clock bases. 0.8 mA is enough once the
* limiter's second stage hands the core its full clock.
xrc vcc cf gnd rppd w=4u l=1.03u b=0  $ 82 ohm at 1.6 mA
xqp cf bp op gnd npn13G2 Nx=1
xqn cf bn on gnd npn13G2 Nx=1
xrep op gnd gnd rppd w=1u l=9.85u b=0  $ 2.62 kohm, 0.8 mA at vck 2.1 V
xren on gnd gnd rppd w=1u l=9.85u b=0

.ends follower
