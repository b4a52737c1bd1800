output buffer amplitude, duty cycle and first edges at 4 GHz
.include ../../spice/bias.spice
.include ../../spice/outbuf.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
vbufmeter vcc vccbuf 0
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* LAST LATCH ESTIMATE
* Collector-level square wave, exactly 50 % duty at the 50 % points, behind 190 ohm per side.
* The operating point holds tapp high, as a forced state would, and tapp falls at t = 0.
vtapp tapsp 0 pulse({vdd} {vdd-0.225} 0 10p 10p 115p 250p)
vtapn tapsn 0 pulse({vdd-0.225} {vdd} 0 10p 10p 115p 250p)
rtapp tapsp tapp 190
rtapn tapsn tapn 190
ctapp tapp 0 10f
ctapn tapn 0 10f

xbuf vccbuf 0 tapp tapn outp outn vbt vfb outbuf

* SYNTHESIZER INPUT
rload outp outn 100
cload outp outn 50f

.control
set num_threads=1
save v(outp) v(outn) v(tapp) v(tapn) v(vcc) v(vbt) i(vbufmeter)
+ v(xbuf.e1p) v(xbuf.e1n) v(xbuf.c2) v(xbuf.e2p) v(xbuf.e2n) v(xbuf.pbp) v(xbuf.pbn)
+ v(xbuf.lift) v(xbuf.tail) v(xbuf.te1)
tran 0.5p 3.3n

let vdiff = v(outp) - v(outn)
let vbase = v(xbuf.pbp) - v(xbuf.pbn)
let vtap = v(tapp) - v(tapn)
meas tran vdiff_pp pp vdiff from=2n to=3n
meas tran ibuf avg i(vbufmeter) from=2n to=3n
meas tran base_pp pp vbase from=2n to=3n
meas tran tap_pp pp vtap from=2n to=3n
let vout = 500*vdiff_pp
let ibuf_ma = 1000*ibuf
let hf_ratio = base_pp/tap_pp
echo vout_mv = $&vout
echo ibuf_ma = $&ibuf_ma
echo hf_ratio = $&hf_ratio

* FIRST OUTPUT PERIOD
* The operating point holds vdiff positive. Any coupling that keeps the held state's charge
* makes the first positive half after the edge at t = 0 the weak one.
meas tran first_low min vdiff from=0 to=125p
meas tran first_high max vdiff from=125p to=250p
meas tran second_high max vdiff from=375p to=500p
let first_low_mv = -1000*first_low
let first_high_mv = 1000*first_high
let second_high_mv = 1000*second_high
echo first_low_mv = $&first_low_mv
echo first_high_mv = $&first_high_mv
echo second_high_mv = $&second_high_mv
let dc_ratio = vbase[0]/vtap[0]
echo dc_ratio = $&dc_ratio

* duty of four output periods
meas tran rise1 when vdiff=0 rise=1 td=2n
meas tran fall1 when vdiff=0 fall=1 td=2n
meas tran rise2 when vdiff=0 rise=2 td=2n
meas tran fall2 when vdiff=0 fall=2 td=2n
meas tran rise3 when vdiff=0 rise=3 td=2n
meas tran fall3 when vdiff=0 fall=3 td=2n
meas tran rise4 when vdiff=0 rise=4 td=2n
meas tran fall4 when vdiff=0 fall=4 td=2n
meas tran rise5 when vdiff=0 rise=5 td=2n
let rises = vector(5)
let falls = vector(4)
let rises[0] = rise1
let rises[1] = rise2
let rises[2] = rise3
let rises[3] = rise4
let rises[4] = rise5
let falls[0] = fall1
let falls[1] = fall2
let falls[2] = fall3
let falls[3] = fall4
* a fall before the first rise belongs to the period before
if falls[0] < rises[0]
  meas tran fall5 when vdiff=0 fall=5 td=2n
  let falls[0] = fall2
  let falls[1] = fall3
  let falls[2] = fall4
  let falls[3] = fall5
end
let duty = vector(4)
let k = 0
while k < 4
  let duty[k] = 100*(falls[k] - rises[k])/(rises[k+1] - rises[k])
  let k = k + 1
end
let duty_error = abs(duty - 50)
let duty_err = vecmax(duty_error)
let duty_mean = mean(duty)
echo duty_pct = $&duty_mean
echo duty_err_pct = $&duty_err

* DEVICE LEVELS OVER THE WHOLE RUN
let vce_list = vector(8)
let vce_list[0] = vecmax(v(vcc) - v(xbuf.e1p))
let vce_list[1] = vecmax(v(vcc) - v(xbuf.e1n))
let vce_list[2] = vecmax(v(xbuf.c2) - v(xbuf.e2p))
let vce_list[3] = vecmax(v(xbuf.c2) - v(xbuf.e2n))
let vce_list[4] = vecmax(v(outn) - v(xbuf.tail))
let vce_list[5] = vecmax(v(outp) - v(xbuf.tail))
let vce_list[6] = vecmax(v(xbuf.tail) - v(xbuf.te1))
let vce_list[7] = vecmax(v(xbuf.lift))/3
let vbc_pair_p = v(xbuf.pbp) - v(outn)
let vbc_pair_n = v(xbuf.pbn) - v(outp)
let vbc_list = vector(7)
let vbc_list[0] = vecmax(v(tapp) - v(vcc))
let vbc_list[1] = vecmax(v(tapn) - v(vcc))
let vbc_list[2] = vecmax(v(xbuf.e1p) - v(xbuf.c2))
let vbc_list[3] = vecmax(v(xbuf.e1n) - v(xbuf.c2))
let vbc_list[4] = vecmax(v(xbuf.pbp) - v(outn))
let vbc_list[5] = vecmax(v(xbuf.pbn) - v(outp))
let vbc_list[6] = vecmax(v(vbt) - v(xbuf.tail))
let vce_ef2 = max(vce_list[2], vce_list[3])
let vce_pair = max(vce_list[4], vce_list[5])
let vce_tail = vce_list[6]
let vbc_ef2 = 1000*max(vbc_list[2], vbc_list[3])
let vbc_pair = 1000*max(vbc_list[4], vbc_list[5])
let vbc_tail = 1000*vbc_list[6]
meas tran vbc_late_p max vbc_pair_p from=2n to=3n
meas tran vbc_late_n max vbc_pair_n from=2n to=3n
let vbc_pair_settled = 1000*max(vbc_late_p, vbc_late_n)
echo vbc_pair_settled_mv = $&vbc_pair_settled
let vce_max = vecmax(vce_list)
let vbc_max = 1000*vecmax(vbc_list)
let lift_v = v(xbuf.lift)[0]
let base_v = v(xbuf.pbp)[0]
let tail_v = v(xbuf.tail)[0]
echo lift_v = $&lift_v
echo base_v = $&base_v
echo tail_v = $&tail_v
echo vce_ef2_v = $&vce_ef2
echo vce_pair_v = $&vce_pair
echo vce_tail_v = $&vce_tail
echo vbc_ef2_mv = $&vbc_ef2
echo vbc_pair_mv = $&vbc_pair
echo vbc_tail_mv = $&vbc_tail
echo vce_max_v = $&vce_max
echo vbc_max_mv = $&vbc_max
.endc
.end
