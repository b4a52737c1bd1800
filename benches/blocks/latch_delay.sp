Latch data-to-output delay
.include ../../spice/bias.spice
.include ../../spice/follower.spice
.include ../../spice/latch.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* STATIC CLOCK
* A follower at rest gives vck at this corner. The driver and the latch under test sit 150 mV
* per side on track, and the load latch holds, as the next latch of the ring would.
vrest rest 0 {vdd/2}
rrestp rest restp 100
rrestn rest restn 100
xref vcc 0 restp restn vck vckn vfb follower
vtrackp vck ckp_src dc -0.15
vtrackn vck ckn_src dc 0.15
rckp ckp_src ckp 100
rckn ckn_src ckn 100

* DATA SOURCE
* Collector-level steps with 10 ps edges behind 100 ohm, squared up by the driver latch.
vdatap datap_src 0 pulse({vdd-0.05} {vdd-0.24} 60p 10p 10p 140p 300p)
vdatan datan_src 0 pulse({vdd-0.24} {vdd-0.05} 60p 10p 10p 140p 300p)
rdatap datap_src d0p 100
rdatan datan_src d0n 100

* DRIVER, LATCH UNDER TEST, LOAD
xdriver vcc 0 d0p d0n ckp ckn d1p d1n vbt latch
xdut vcc 0 d1p d1n ckp ckn qp qn vbt latch
xload vcc 0 qp qn ckn ckp lp ln vbt latch

* WIRE LOAD ESTIMATES
cwd1p d1p 0 2f
cwd1n d1n 0 2f
cwqp qp 0 2f
cwqn qn 0 2f
cwckp ckp 0 5f
cwckn ckn 0 5f

.control
set num_threads=1
save v(d1p) v(d1n) v(qp) v(qn)
tran 0.2p 700p

let vin = v(d1p) - v(d1n)
let vout = v(qp) - v(qn)
meas tran in_fall when vin=0 fall=1 td=300p
meas tran out_fall when vout=0 fall=1 td=300p
meas tran in_rise when vin=0 rise=1 td=300p
meas tran out_rise when vout=0 rise=1 td=300p
meas tran swing pp vout from=300p to=700p
let delay_fall = 1e12*(out_fall - in_fall)
let delay_rise = 1e12*(out_rise - in_rise)
let delay_worst = max(delay_fall, delay_rise)
let swing_mv = 500*swing
echo delay_fall_ps = $&delay_fall
echo delay_rise_ps = $&delay_rise
echo delay_ps = $&delay_worst
echo swing_mv = $&swing_mv
.endc
.end
