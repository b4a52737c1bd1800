.subckt follower_fix vcc gnd ip in op on vfb

* INPUT COUPLING
xcp bp ip cap_cmim w=11.5u l=11.5u
xcn bn in cap_cmim w=11.5u l=11.5u

* BASE BIAS
xrbp vfb bp gnd rppd w=1u l=7.5u b=0
xrbn vfb bn gnd rppd w=1u l=7.5u b=0

* FOLLOWERS
* Flip-flop 1's clock lines carry five clock bases against three on the other branches. At 0.8 mA
* its clock was 0.9 dB under theirs at 24 GHz, slow_hot; about 1.25 mA brings it level.
xrc vcc cf gnd rppd w=4u l=0.58u b=0  $ 55 ohm at 2.5 mA
xqp cf bp op gnd npn13G2 Nx=1
xqn cf bn on gnd npn13G2 Nx=1
xrep op gnd gnd rppd w=1u l=6.2u b=0  $ 1.67 kohm, 1.25 mA at vck 2.1 V
xren on gnd gnd rppd w=1u l=6.2u b=0

.ends follower_fix
