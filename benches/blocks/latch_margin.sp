Majority latch decision margin
.include ../../spice/bias.spice
.include ../../spice/follower.spice
.include ../../spice/latch.spice
.include ../../spice/latch_fix.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* STATIC CLOCK
* A follower at rest gives vck. The clock sits 150 mV per side on track, so the hold pair is off.
vrest rest 0 {vdd/2}
rrestp rest restp 100
rrestn rest restn 100
xref vcc 0 restp restn vck vckn vfb follower
vtrackp vck ckp_src dc -0.15
vtrackn vck ckn_src dc 0.15
rckp ckp_src ckp 100
rckn ckn_src ckn 100

* INPUTS
* Collector-level swing behind 160 ohm, below a latch's 50 mV common-mode drop. d, a and b
* count through the eight combinations in 150 ps slots (d is the low bit).
vdp dp_src 0 pulse({vdd-0.24} {vdd-0.05} 150p 5p 5p 145p 300p)
vdn dn_src 0 pulse({vdd-0.05} {vdd-0.24} 150p 5p 5p 145p 300p)
vap ap_src 0 pulse({vdd-0.24} {vdd-0.05} 300p 5p 5p 295p 600p)
van an_src 0 pulse({vdd-0.05} {vdd-0.24} 300p 5p 5p 295p 600p)
vbp bp_src 0 pulse({vdd-0.24} {vdd-0.05} 600p 5p 5p 595p 1200p)
vbn bn_src 0 pulse({vdd-0.05} {vdd-0.24} 600p 5p 5p 595p 1200p)
rdp dp_src dp 160
rdn dn_src dn 160
rap ap_src ap 160
ran an_src an 160
rbp bp_src bp 160
rbn bn_src bn 160

* MAJORITY LATCH AND ITS SLAVE
xfix vcc 0 dp dn ap an bp bn ckp ckn qp qn vbt latch_fix
xslave vcc 0 qp qn ckn ckp sp sn vbt latch

* WIRE LOAD ESTIMATES
cwqp qp 0 2f
cwqn qn 0 2f

.control
set num_threads=1
save v(qp) v(qn)
tran 0.5p 1200p

* output at the end of each slot, signed so that the majority's sign is positive
let vout = v(qp) - v(qn)
meas tran v0 find vout at=145p
meas tran v1 find vout at=295p
meas tran v2 find vout at=445p
meas tran v3 find vout at=595p
meas tran v4 find vout at=745p
meas tran v5 find vout at=895p
meas tran v6 find vout at=1045p
meas tran v7 find vout at=1195p
let signed = vector(8)
let signed[0] = -v0
let signed[1] = -v1
let signed[2] = -v2
let signed[3] = v3
let signed[4] = -v4
let signed[5] = v5
let signed[6] = v6
let signed[7] = v7
let worst = 1000*vecmin(signed)
let full = 1000*max(signed[0], signed[7])
let share = worst/full
echo margin_mv = $&worst
echo full_swing_mv = $&full
echo margin_share = $&share
.endc
.end
