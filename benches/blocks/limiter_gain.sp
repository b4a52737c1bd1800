Limiter small-signal gain and bandwidth
.include ../../spice/bias.spice
.include ../../spice/limiter.spice
.include ../../spice/divcore.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* SOURCE
* 1 V open-circuit differential behind 50 ohm per side, so gain is read straight off the outputs
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50

* LIMITER AND ITS LOAD
* The core's three follower pairs load ckp/ckn as in the chip. At the operating point the ring
* sits balanced, so its clock pairs present their mid-swing input.
xdut vcc 0 inp inn ckp ckn vbt vin limiter
xcore vcc 0 ckp ckn qp qn vbt vfb divcore

.control
set num_threads=1
save v(inp) v(inn) v(ckp) v(ckn) v(xcore.k1p) v(xcore.k1n)
ac dec 100 1e9 100e9

let gain = db(v(ckp) - v(ckn))
let gain_pins = gain - db(v(inp) - v(inn))
let gain_core = db(v(xcore.k1p) - v(xcore.k1n))
meas ac gain_1g_db find gain at=1e9
meas ac gain_24g_db find gain at=24e9
meas ac gain_pins_24g_db find gain_pins at=24e9
meas ac gain_core_24g_db find gain_core at=24e9
meas ac gain_core_1g_db find gain_core at=1e9

* bandwidth from the passband peak, since the input coupling rolls off below 0.1 GHz
let peak_db = vecmax(gain)
let edge_db = peak_db - 3
meas ac bw_3db_hz when gain=edge_db fall=last
let bw_3db_ghz = bw_3db_hz/1e9
echo peak_gain_db = $&peak_db
echo bw_3db_ghz = $&bw_3db_ghz
.endc
.end
