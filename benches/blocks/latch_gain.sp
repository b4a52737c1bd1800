latch gain, swing and clock steering for the model
.include ../../spice/bias.spice
.include ../../spice/follower.spice
.include ../../spice/latch.spice
.include ../../spice/latch_fix.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* STATIC CLOCK
* A follower at rest gives vck. vclock sets the clock difference at the latch bases.
vrest rest 0 {vdd/2}
rrestp rest restp 100
rrestn rest restn 100
xref vcc 0 restp restn vck vckn vfb follower
vclock ckp_src vck dc 0.3
eclock ckn_src vck vck ckp_src 1
rckp ckp_src ckp 100
rckn ckn_src ckn 100

* DATA
* About mid-swing of a latch output, behind a latch's load resistance. The correcting latch
* gets the same data on all three pairs, so its vote is the data itself. Only dp moves: with
* a mirrored dn as well, the operating point of the correcting latch failed at slow_hot.
vmid mid 0 dc {vdd-0.145}
vdata dp_src mid dc 0
vdatan dn_src mid dc 0
rdp dp_src dp 106
rdn dn_src dn 106

* LATCHES UNDER TEST AND THEIR LOADS
xdut vcc 0 dp dn ckp ckn qp qn vbt latch
xload vcc 0 qp qn ckn ckp lp ln vbt latch
xfix vcc 0 dp dn dp dn dp dn ckp ckn fp fn vbt latch_fix
xfixload vcc 0 fp fn ckn ckp gp gn vbt latch

.control
set num_threads=1
* The bias mirror's operating point needs more Newton steps at fast_hot than the default, and at
* slow_hot with 0.8 mA clock followers its gmin stepping failed until gmin was lowered to 1e-13.
option itl1=10000 gmin=1e-13

* STEERING
* With the data balanced the latch rests at its symmetric point. The track clock device's
* emitter resistor carries the track current, so its drop against the drop deep in track
* gives the track pair's share of the tail.
dc vclock -0.3 0.8 0.005
let drop = v(xdut.ect) - v(xdut.ec)
meas dc full_drop find drop at=0.8
let share = drop/full_drop
meas dc share_0 find share at=0
meas dc share_track find share at=0.3
meas dc offset when share=0.5
let slope = deriv(share)
meas dc slope_mid find slope at=offset
let offset_mv = 1000*offset
let steer_vt_mv = 1000/(4*slope_mid)
echo share_0 = $&share_0
echo share_track = $&share_track
echo offset_mv = $&offset_mv
echo steer_vt_mv = $&steer_vt_mv

* TRACK: GAIN AND SWING
* 150 mV per side on track, as the clock's peak at the bases
dc vdata -0.2 0.2 0.0025
let vq = v(qp) - v(qn)
let vf = v(fp) - v(fn)
let slope_q = deriv(vq)
let slope_f = deriv(vf)
meas dc slope_latch find slope_q at=0
meas dc slope_fix find slope_f at=0
meas dc high_latch find vq at=0.19
meas dc low_latch find vq at=-0.19
meas dc high_fix find vf at=0.19
meas dc low_fix find vf at=-0.19
let half_latch = 0.25*(high_latch - low_latch)
let half_fix = 0.25*(high_fix - low_fix)
meas dc data_half_latch when vq=half_latch
meas dc data_half_fix when vf=half_fix
let latch_swing_mv = 500*(high_latch - low_latch)
let fix_swing_mv = 500*(high_fix - low_fix)
let latch_half_mv = 1000*data_half_latch
let fix_half_mv = 1000*data_half_fix
echo latch_slope = $&slope_latch
echo fix_slope = $&slope_fix
echo latch_swing_mv = $&latch_swing_mv
echo fix_swing_mv = $&fix_swing_mv
echo latch_half_mv = $&latch_half_mv
echo fix_half_mv = $&fix_half_mv
.endc
.end
