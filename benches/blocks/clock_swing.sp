Clock at the six latches' clock-pair bases at 24 GHz, 40 mV and 700 mV in
.include ../../spice/prescaler.spice

* SUPPLY AND REFERENCE
vcc vcc 0 {vdd}
vref refsupply 0 {vdd}
iref refsupply iref dc 200u

* SOURCE, 50 OHM PER SIDE
* A/2 per side in antiphase, A = 40 mV first and 700 mV after the alter below
vsrcp srcp 0 dc 0 sin(0 0.02 24e9 0 0 0)
vsrcn srcn 0 dc 0 sin(0 0.02 24e9 0 0 180)
rsrcp srcp inp 50
rsrcn srcn inn 50

xdut vcc 0 inp inn outp outn iref prescaler

* LOAD
rload outp outn 100
cload outp outn 50f

* FORCED FLIP-FLOP STATE
* as in the division runs, so the ring toggles from the first clock edge
.ic v(xdut.xcore.m1p)={vdd-0.165} v(xdut.xcore.m1n)={vdd-0.125}
.ic v(xdut.xcore.q1p)={vdd-0.165} v(xdut.xcore.q1n)={vdd-0.125}
.ic v(xdut.xcore.m2p)={vdd-0.165} v(xdut.xcore.m2n)={vdd-0.125}
.ic v(xdut.xcore.q2p)={vdd-0.165} v(xdut.xcore.q2n)={vdd-0.125}
.ic v(xdut.xcore.m3p)={vdd-0.165} v(xdut.xcore.m3n)={vdd-0.125}
.ic v(xdut.divp)={vdd-0.165} v(xdut.divn)={vdd-0.125}

.control
set num_threads=1
save v(xdut.ckp) v(xdut.ckn) v(xdut.xcore.k1p) v(xdut.xcore.k1n) v(xdut.xcore.k2p) v(xdut.xcore.k2n)
+ v(xdut.xcore.k3p) v(xdut.xcore.k3n)

* 36 input cycles each; amplitudes per side are read over the last 18, after the couplings
* of the second stage and the clock followers have settled

* 40 MV IN
tran 0.8333p 1.5n 0 0.8333p
meas tran ck_hi max v(xdut.ckp) from=0.75n
meas tran ck_lo min v(xdut.ckp) from=0.75n
meas tran k1p_hi max v(xdut.xcore.k1p) from=0.75n
meas tran k1p_lo min v(xdut.xcore.k1p) from=0.75n
meas tran k1n_hi max v(xdut.xcore.k1n) from=0.75n
meas tran k1n_lo min v(xdut.xcore.k1n) from=0.75n
meas tran k2p_hi max v(xdut.xcore.k2p) from=0.75n
meas tran k2p_lo min v(xdut.xcore.k2p) from=0.75n
meas tran k2n_hi max v(xdut.xcore.k2n) from=0.75n
meas tran k2n_lo min v(xdut.xcore.k2n) from=0.75n
meas tran k3p_hi max v(xdut.xcore.k3p) from=0.75n
meas tran k3p_lo min v(xdut.xcore.k3p) from=0.75n
meas tran k3n_hi max v(xdut.xcore.k3n) from=0.75n
meas tran k3n_lo min v(xdut.xcore.k3n) from=0.75n
compose sides values k1p_hi-k1p_lo k1n_hi-k1n_lo k2p_hi-k2p_lo k2n_hi-k2n_lo k3p_hi-k3p_lo k3n_hi-k3n_lo
let clock_min_40mv_mv = 500*vecmin(sides)
let flip_flop1_40mv_mv = 250*(k1p_hi - k1p_lo + k1n_hi - k1n_lo)
let limiter_40mv_mv = 500*(ck_hi - ck_lo)
echo clock_min_40mv_mv = $&clock_min_40mv_mv
echo flip_flop1_40mv_mv = $&flip_flop1_40mv_mv
echo limiter_40mv_mv = $&limiter_40mv_mv

* 700 MV IN
alter @vsrcp[sin] = [ 0 0.35 24e9 0 0 0 ]
alter @vsrcn[sin] = [ 0 0.35 24e9 0 0 180 ]
tran 0.8333p 1.5n 0 0.8333p
meas tran ck_hi max v(xdut.ckp) from=0.75n
meas tran ck_lo min v(xdut.ckp) from=0.75n
meas tran k1p_hi max v(xdut.xcore.k1p) from=0.75n
meas tran k1p_lo min v(xdut.xcore.k1p) from=0.75n
meas tran k1n_hi max v(xdut.xcore.k1n) from=0.75n
meas tran k1n_lo min v(xdut.xcore.k1n) from=0.75n
meas tran k2p_hi max v(xdut.xcore.k2p) from=0.75n
meas tran k2p_lo min v(xdut.xcore.k2p) from=0.75n
meas tran k2n_hi max v(xdut.xcore.k2n) from=0.75n
meas tran k2n_lo min v(xdut.xcore.k2n) from=0.75n
meas tran k3p_hi max v(xdut.xcore.k3p) from=0.75n
meas tran k3p_lo min v(xdut.xcore.k3p) from=0.75n
meas tran k3n_hi max v(xdut.xcore.k3n) from=0.75n
meas tran k3n_lo min v(xdut.xcore.k3n) from=0.75n
compose sides values k1p_hi-k1p_lo k1n_hi-k1n_lo k2p_hi-k2p_lo k2n_hi-k2n_lo k3p_hi-k3p_lo k3n_hi-k3n_lo
let clock_max_700mv_mv = 500*vecmax(sides)
let limiter_700mv_mv = 500*(ck_hi - ck_lo)
echo clock_max_700mv_mv = $&clock_max_700mv_mv
echo limiter_700mv_mv = $&limiter_700mv_mv
.endc
.end
