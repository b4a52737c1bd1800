.include follower.spice
.include follower_fix.spice
.include latch.spice
.include latch_fix.spice

.subckt divcore vcc gnd ckp ckn qp qn vbt vfb

* CLOCK FOLLOWERS
xf1 vcc gnd ckp ckn k1p k1n vfb follower_fix
xf2 vcc gnd ckp ckn k2p k2n vfb follower
xf3 vcc gnd ckp ckn k3p k3n vfb follower

* FLIP-FLOP 1
* M1 votes on ~Q3 (S3 crossed), Q1 and ~Q2 (S2 crossed)
xm1 vcc gnd qn qp q1p q1n q2n q2p k1p k1n m1p m1n vbt latch_fix
xs1 vcc gnd m1p m1n k1n k1p q1p q1n vbt latch

* FLIP-FLOP 2
xm2 vcc gnd q1p q1n k2p k2n m2p m2n vbt latch
xs2 vcc gnd m2p m2n k2n k2p q2p q2n vbt latch

* FLIP-FLOP 3
xm3 vcc gnd q2p q2n k3p k3n m3p m3n vbt latch
xs3 vcc gnd m3p m3n k3n k3p qp qn vbt latch

.ends divcore
