bias levels with the tails and followers it feeds
.include ../../spice/bias.spice
.include ../../spice/limiter.spice
.include ../../spice/outbuf.spice
.include ../../spice/divcore.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
vbiasmeter vcc vccbias 0
iref vccbias refin dc 200u

xbias vccbias 0 refin vbt vfb vin bias

* LIMITER ON THE 50 OHM SOURCE
rsrcp inp 0 50
rsrcn inn 0 50

* LOADS
xlim vcc 0 inp inn ckp ckn vbt vin limiter
xcore vcc 0 ckp ckn qp qn vbt vfb divcore
xbuf vcc 0 qp qn outp outn vbt vfb outbuf
rload outp outn 100
cload outp outn 50f

* TAIL RESISTOR REPLICA
* Carries 1.2 mA, so an output buffer tail's current is read from its emitter resistor at this
* corner. The drawn core's tail emitters carry no net names after extraction.
ireplica 0 replica dc 1.2m
xrreplica replica 0 0 rppd w=2u l=1.67u b=0

.control
set num_threads=1
op

let vbt_v = v(vbt)
let vfb_v = v(vfb)
let vin_v = v(vin)
let vck_v = v(xcore.k1p)
let vck_half_mv = 1000*(v(xcore.k1p) - v(vcc)/2)
let below_mv = 1000*(v(vcc) - v(vfb))
let itail = 1.2*v(xbuf.te1)/v(replica)
let ibias = 1000*i(vbiasmeter)

* bias device terminals
let vce_ref = v(xbias.refc) - v(xbias.refe)
let vbc_ref = 1000*(v(vbt) - v(xbias.refc))
let vce_helper = v(xbias.helpc) - v(vbt)
let vbc_helper = 1000*(v(refin) - v(xbias.helpc))
let vce_diode = v(xbias.fbd1) - v(xbias.fbd2)
let vcelist = vector(3)
let vcelist[0] = vce_ref
let vcelist[1] = vce_helper
let vcelist[2] = vce_diode
let vbclist = vector(2)
let vbclist[0] = vbc_ref
let vbclist[1] = vbc_helper
let vce_max = vecmax(vcelist)
let vbc_max = vecmax(vbclist)

echo vbt = $&vbt_v
echo vfb = $&vfb_v
echo vin = $&vin_v
echo vck_est = $&vck_v
echo vck_above_half_mv = $&vck_half_mv
echo vfb_below_vcc_mv = $&below_mv
echo itail_ma = $&itail
echo ibias_ma = $&ibias
echo vce_ref_v = $&vce_ref
echo vce_helper_v = $&vce_helper
echo vbc_ref_mv = $&vbc_ref
echo vbc_helper_mv = $&vbc_helper
echo vce_max_v = $&vce_max
echo vbc_max_mv = $&vbc_max
.endc
.end
