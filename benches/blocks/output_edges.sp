Output common-mode level and transition times into the synthesizer's input at 24 GHz, 100 mV
.include ../../spice/prescaler.spice

* SUPPLY AND REFERENCE
vcc vcc 0 {vdd}
vref refsupply 0 {vdd}
iref refsupply iref dc 200u

* SOURCE, 50 OHM PER SIDE
vsrcp srcp 0 dc 0 sin(0 0.05 24e9 0 0 0)
vsrcn srcn 0 dc 0 sin(0 0.05 24e9 0 0 180)
rsrcp srcp inp 50
rsrcn srcn inn 50

xdut vcc 0 inp inn outp outn iref prescaler

* LOAD
rload outp outn 100
cload outp outn 50f

* FORCED FLIP-FLOP STATE
* A valid state 40 mV apart about mid-swing, as in the division benches.
.ic v(xdut.xcore.m1p)={vdd-0.125-0.04} v(xdut.xcore.m1n)={vdd-0.125}
.ic v(xdut.xcore.q1p)={vdd-0.125-0.04} v(xdut.xcore.q1n)={vdd-0.125}
.ic v(xdut.xcore.m2p)={vdd-0.125-0.04} v(xdut.xcore.m2n)={vdd-0.125}
.ic v(xdut.xcore.q2p)={vdd-0.125-0.04} v(xdut.xcore.q2n)={vdd-0.125}
.ic v(xdut.xcore.m3p)={vdd-0.125-0.04} v(xdut.xcore.m3n)={vdd-0.125}
.ic v(xdut.divp)={vdd-0.125-0.04} v(xdut.divn)={vdd-0.125}

.control
set num_threads=1
save v(outp) v(outn)

* 24 input cycles to settle, then three output periods
tran 0.5p 1.75n 0 0.5p
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
meas tran out_cm_v avg vcm from=1n to=1.75n
meas tran out_hi max vout from=1n to=1.75n
meas tran out_lo min vout from=1n to=1.75n
let low = out_lo + 0.2*(out_hi - out_lo)
let high = out_lo + 0.8*(out_hi - out_lo)

* 20 to 80 % of the differential swing, first two edges each way after 1 ns
meas tran rise1 trig vout val=$&low rise=1 td=1n targ vout val=$&high rise=1 td=1n
meas tran rise2 trig vout val=$&low rise=2 td=1n targ vout val=$&high rise=2 td=1n
meas tran fall1 trig vout val=$&high fall=1 td=1n targ vout val=$&low fall=1 td=1n
meas tran fall2 trig vout val=$&high fall=2 td=1n targ vout val=$&low fall=2 td=1n
let rise_ps = 0.5e12*(rise1 + rise2)
let fall_ps = 0.5e12*(fall1 + fall2)
let out_mv = 500*(out_hi - out_lo)
echo rise_20_80_ps = $&rise_ps
echo fall_20_80_ps = $&fall_ps
echo out_amplitude_mv = $&out_mv
.endc
.end
