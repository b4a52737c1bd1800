output buffer gain, swing and bandwidth for the model
.include ../../spice/bias.spice
.include ../../spice/outbuf.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* LAST LATCH
* Mid-swing of a latch output behind its load resistance, swept differentially
vmid mid 0 dc {vdd-0.145}
vtap tapp_src mid dc 0 ac 0.5
etap tapn_src mid mid tapp_src 1
rtapp tapp_src tapp 106
rtapn tapn_src tapn 106

xbuf vcc 0 tapp tapn outp outn vbt vfb outbuf

* SYNTHESIZER INPUT
rload outp outn 100
cload outp outn 50f

.control
set num_threads=1

* GAIN AND SWING
* At 0.3 V per side the pair is fully switched even through the level shift's DC divider.
dc vtap -0.3 0.3 0.0025
let vout = v(outp) - v(outn)
let slope = deriv(vout)/2
meas dc gain find slope at=0
meas dc high find vout at=0.19
meas dc low find vout at=-0.19
meas dc top find vout at=0.3
meas dc bottom find vout at=-0.3
let half = 0.25*(high - low)
meas dc data_half when vout=half
let swing_mv = 500*(high - low)
let limit_mv = 500*(top - bottom)
let half_mv = 2000*data_half
echo buffer_gain = $&gain
echo buffer_swing_mv = $&swing_mv
echo buffer_limit_mv = $&limit_mv
echo buffer_half_mv = $&half_mv
* the AC plot cannot read this plot's vectors, so the DC gain travels as a variable
let dc_db = db(gain)
set dc_db = $&dc_db

* BANDWIDTH
ac dec 50 1e6 1e11
let response = db(v(outp) - v(outn))
meas ac low_db find response at=1e9
meas ac peak_db max response
let edge_db = low_db - 3
meas ac bw_hz when response=edge_db fall=1
let buffer_bw_ghz = bw_hz/1e9
echo buffer_bw_ghz = $&buffer_bw_ghz

* LEVEL SHIFT
* The capacitor lifts the gain from its DC value to peak_db; the response crosses the middle
* of that step in dB at the geometric mean of the shift's zero and pole.
let middle_db = ($dc_db + peak_db)/2
meas ac shift_mid_hz when response=middle_db rise=1
let boost = 10^((peak_db - $dc_db)/20)
echo buffer_boost = $&boost
echo shift_mid_hz = $&shift_mid_hz
.endc
.end
