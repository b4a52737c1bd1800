.include follower.spice
.include latch.spice
.include latch_fix.spice

.subckt divcore vcc gnd ckp ckn qp qn vbt vfb

* CLOCK FOLLOWERS
xf1 vcc gnd ckp ckn k1p k1n vfb follower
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

* WIRE LOAD ESTIMATES
* Slave outputs get 5 fF because they also run back across the array to M1.
cwck1 ckp gnd 24f  $ three 8 fF branches to the followers
cwck2 ckn gnd 24f
cwk1p k1p gnd 5f
cwk1n k1n gnd 5f
cwk2p k2p gnd 5f
cwk2n k2n gnd 5f
cwk3p k3p gnd 5f
cwk3n k3n gnd 5f
cwm1p m1p gnd 2f
cwm1n m1n gnd 2f
cwm2p m2p gnd 2f
cwm2n m2n gnd 2f
cwm3p m3p gnd 2f
cwm3n m3n gnd 2f
cwq1p q1p gnd 5f
cwq1n q1n gnd 5f
cwq2p q2p gnd 5f
cwq2n q2n gnd 5f
cwq3p qp gnd 5f
cwq3n qn gnd 5f

.ends divcore
