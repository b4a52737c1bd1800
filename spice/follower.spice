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
* Each follower drives 17 to 21 fF of clock line and two latches' clock bases. At 0.8 mA the
* clock at the bases fell to 25 mV per side for 40 mV in (slow_hot), and one mismatch sample in
* twenty missed a clock edge.
xrc vcc cf gnd rppd w=4u l=0.58u b=0  $ 55 ohm at 2.4 mA
xqp cf bp op gnd npn13G2 Nx=1
xqn cf bn on gnd npn13G2 Nx=1
xrep op gnd gnd rppd w=1u l=6.54u b=0  $ 1.76 kohm, 1.2 mA at vck 2.1 V
xren on gnd gnd rppd w=1u l=6.54u b=0

.ends follower
