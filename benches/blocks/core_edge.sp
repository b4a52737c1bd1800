divider core edges under a 16 GHz clock, for the model's steering fit
.include ../../spice/bias.spice
.include ../../spice/divcore.spice
.include ../../spice/outbuf.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* CLOCK, 100 MV PER SIDE THROUGH 100 OHM PER SIDE
* The model is compared with the transistors at 24 and 30 GHz, so its steering is fitted at 16 GHz.
* At 50 mV per side, as in benches/core.sp, the slow clock leaves a shoulder in S1's edges at
* fast_hot (55 to 60 ps), which the model's latches cannot follow, so the clock is doubled.
vsrcp srcp 0 dc {vdd/2} sin({vdd/2} 0.1 16e9 0 0 0)
vsrcn srcn 0 dc {vdd/2} sin({vdd/2} 0.1 16e9 0 0 180)
rsrcp srcp ckp 100
rsrcn srcn ckn 100

xcore vcc 0 ckp ckn qp qn vbt vfb divcore

* OUTPUT BUFFER AND SYNTHESIZER INPUT
xbuf vcc 0 qp qn outp outn vbt vfb outbuf
rload outp outn 100
cload outp outn 50f

* FORCED STATE 000, 40 MV APART ABOUT MID-SWING
.ic v(xcore.m1p)={vdd-0.165} v(xcore.m1n)={vdd-0.125}
.ic v(xcore.q1p)={vdd-0.165} v(xcore.q1n)={vdd-0.125}
.ic v(xcore.m2p)={vdd-0.165} v(xcore.m2n)={vdd-0.125}
.ic v(xcore.q2p)={vdd-0.165} v(xcore.q2n)={vdd-0.125}
.ic v(xcore.m3p)={vdd-0.165} v(xcore.m3n)={vdd-0.125}
.ic v(qp)={vdd-0.165} v(qn)={vdd-0.125}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckp) v(ckn) v(xcore.k1p) v(xcore.k1n) v(xcore.q1p) v(xcore.q1n) v(xcore.m2p) v(xcore.m2n)
+ v(xcore.q2p) v(xcore.q2n) v(xcore.m3p) v(xcore.m3n) v(qp) v(qn)
tran 0.5p 2.5n 0 0.5p
let vck = v(ckp) - v(ckn)
let vbase = v(xcore.k1p) - v(xcore.k1n)
let vs1 = v(xcore.q1p) - v(xcore.q1n)
let vm2 = v(xcore.m2p) - v(xcore.m2n)
let vs2 = v(xcore.q2p) - v(xcore.q2n)
let vm3 = v(xcore.m3p) - v(xcore.m3n)
let vs3 = v(qp) - v(qn)
meas tran ck_pp pp vck from=1.5n to=2.5n
meas tran base_pp pp vbase from=1.5n to=2.5n
meas tran ck_first when vck=0 rise=4
meas tran ck_last when vck=0 rise=20
let clock_mv = 500*ck_pp
let base_mv = 500*base_pp
let clock_ghz = 16/(ck_last - ck_first)/1e9
echo clock_mv = $&clock_mv
echo base_mv = $&base_mv
echo clock_ghz = $&clock_ghz
wrdata core_edge.txt vck vbase vs1 vm2 vs2 vm3 vs3
.endc
.end
