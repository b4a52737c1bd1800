Clock slope at the first clock pair's bases at 24 GHz
.include ../../spice/bias.spice
.include ../../spice/limiter.spice
.include ../../spice/divcore.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* SOURCE
* A/2 per side in antiphase behind 50 ohm, A = 100 mV first and changed by alter below
vsrcp srcp 0 sin(0 0.05 24e9)
vsrcn srcn 0 sin(0 -0.05 24e9)
rsrcp srcp inp 50
rsrcn srcn inn 50

* LIMITER AND ITS LOAD
xdut vcc 0 inp inn ckp ckn vbt vin limiter
xcore vcc 0 ckp ckn qp qn vbt vfb divcore

.control
set num_threads=1
save v(xcore.k1p) v(xcore.k1n)

* 48 input cycles, read over the last 24. Each crossing's slope is the secant over the one
* time step that spans it, 0.2 ps at most.
* 100 MV IN
tran 0.2p 2n
let vclk = v(xcore.k1p) - v(xcore.k1n)
let last = length(vclk) - 1
let before = vclk[0,last-1]
let after = vclk[1,last]
let crossing = (time[1,last] ge 1n) * (before*after le 0) * (before ne after)
let rate = abs(after - before)/(time[1,last] - time[0,last-1])
let crossings_100mv = mean(crossing)*length(crossing)
let slope_100mv = mean(crossing*rate)*length(crossing)/crossings_100mv
echo crossings_100mv = $&crossings_100mv
echo slope_100mv_v_per_s = $&slope_100mv

* 40 MV IN
alter @vsrcp[sin] = [ 0 0.02 24e9 ]
alter @vsrcn[sin] = [ 0 -0.02 24e9 ]
tran 0.2p 2n
let vclk = v(xcore.k1p) - v(xcore.k1n)
let last = length(vclk) - 1
let before = vclk[0,last-1]
let after = vclk[1,last]
let crossing = (time[1,last] ge 1n) * (before*after le 0) * (before ne after)
let rate = abs(after - before)/(time[1,last] - time[0,last-1])
let crossings_40mv = mean(crossing)*length(crossing)
let slope_40mv = mean(crossing*rate)*length(crossing)/crossings_40mv
echo crossings_40mv = $&crossings_40mv
echo slope_40mv_v_per_s = $&slope_40mv

* 700 MV IN
alter @vsrcp[sin] = [ 0 0.35 24e9 ]
alter @vsrcn[sin] = [ 0 -0.35 24e9 ]
tran 0.2p 2n
let vclk = v(xcore.k1p) - v(xcore.k1n)
let last = length(vclk) - 1
let before = vclk[0,last-1]
let after = vclk[1,last]
let crossing = (time[1,last] ge 1n) * (before*after le 0) * (before ne after)
let rate = abs(after - before)/(time[1,last] - time[0,last-1])
let crossings_700mv = mean(crossing)*length(crossing)
let slope_700mv = mean(crossing*rate)*length(crossing)/crossings_700mv
echo crossings_700mv = $&crossings_700mv
echo slope_700mv_v_per_s = $&slope_700mv
.endc
.end
