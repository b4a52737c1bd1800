limiter limiting swing at 4 GHz, 700 mV
.include ../../spice/bias.spice
.include ../../spice/limiter.spice
.include ../../spice/divcore.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* SOURCE
* 700 mV differential behind 50 ohm per side, slow enough that the output settles between edges
vsrcp srcp 0 sin(0 0.35 4e9)
vsrcn srcn 0 sin(0 -0.35 4e9)
rsrcp srcp inp 50
rsrcn srcn inn 50

* LIMITER AND ITS LOAD
xdut vcc 0 inp inn ckp ckn vbt vin limiter
xcore vcc 0 ckp ckn qp qn vbt vfb divcore

.control
set num_threads=1
save v(ckp) v(ckn) v(xcore.k1p) v(xcore.k1n)
tran 1p 1n
let vck = v(ckp) - v(ckn)
let vbase = v(xcore.k1p) - v(xcore.k1n)
meas tran ck_pp pp vck from=0.5n to=1n
meas tran base_pp pp vbase from=0.5n to=1n
let limit_mv = 500*ck_pp
let base_limit_mv = 500*base_pp
echo limit_mv = $&limit_mv
echo base_limit_mv = $&base_limit_mv
.endc
.end
