output buffer amplitude and duty cycle at 4 GHz
.include ../../spice/bias.spice
.include ../../spice/outbuf.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
vbufmeter vcc vccbuf 0
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* LAST LATCH ESTIMATE
* Collector-level square wave, exactly 50 % duty at the 50 % points, behind 190 ohm per side.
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
save v(outp) v(outn) v(tapp) v(tapn) v(vcc) v(vbt) v(vfb) i(vbufmeter)
+ v(xbuf.e1p) v(xbuf.e1n) v(xbuf.e2bp) v(xbuf.e2bn) v(xbuf.c2) v(xbuf.e2p) v(xbuf.e2n)
+ v(xbuf.tail) v(xbuf.te1)
tran 0.5p 6.3n

let vdiff = v(outp) - v(outn)
meas tran vdiff_pp pp vdiff from=5n to=6n
meas tran ibuf avg i(vbufmeter) from=5n to=6n
let vout = 500*vdiff_pp
let ibuf_ma = 1000*ibuf
echo vout_mv = $&vout
echo ibuf_ma = $&ibuf_ma

* duty of four output periods
meas tran rise1 when vdiff=0 rise=1 td=5n
meas tran fall1 when vdiff=0 fall=1 td=5n
meas tran rise2 when vdiff=0 rise=2 td=5n
meas tran fall2 when vdiff=0 fall=2 td=5n
meas tran rise3 when vdiff=0 rise=3 td=5n
meas tran fall3 when vdiff=0 fall=3 td=5n
meas tran rise4 when vdiff=0 rise=4 td=5n
meas tran fall4 when vdiff=0 fall=4 td=5n
meas tran rise5 when vdiff=0 rise=5 td=5n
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
  meas tran fall5 when vdiff=0 fall=5 td=5n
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

* device levels over the whole run
let vce_ef1 = v(vcc) - v(xbuf.e1p)
let vbc_ef1 = v(tapp) - v(vcc)
let vce_ef2 = v(xbuf.c2) - v(xbuf.e2p)
let vbc_ef2 = v(xbuf.e2bp) - v(xbuf.c2)
let vce_pair_p = v(outn) - v(xbuf.tail)
let vce_pair_n = v(outp) - v(xbuf.tail)
let vbc_pair_p = v(xbuf.e2p) - v(outn)
let vbc_pair_n = v(xbuf.e2n) - v(outp)
let vce_tail = v(xbuf.tail) - v(xbuf.te1)
let vbc_tail = v(vbt) - v(xbuf.tail)
let vce_list = vector(6)
let vce_list[0] = vecmax(vce_ef1)
let vce_list[1] = vecmax(v(vcc) - v(xbuf.e1n))
let vce_list[2] = vecmax(vce_ef2)
let vce_list[3] = vecmax(v(xbuf.c2) - v(xbuf.e2n))
let vce_list[4] = max(vecmax(vce_pair_p), vecmax(vce_pair_n))
let vce_list[5] = vecmax(vce_tail)
let vbc_list = vector(6)
let vbc_list[0] = max(vecmax(vbc_ef1), vecmax(v(tapn) - v(vcc)))
let vbc_list[1] = vecmax(vbc_ef2)
let vbc_list[2] = vecmax(v(xbuf.e2bn) - v(xbuf.c2))
let vbc_list[3] = vecmax(vbc_pair_p)
let vbc_list[4] = vecmax(vbc_pair_n)
let vbc_list[5] = vecmax(vbc_tail)
let vce_ef2_max = vce_list[2]
let vce_pair_max = vce_list[4]
let vce_tail_max = vce_list[5]
let vbc_pair_max = 1000*max(vbc_list[3], vbc_list[4])
let vbc_tail_max = 1000*vbc_list[5]
let vce_max = vecmax(vce_list)
let vbc_max = 1000*vecmax(vbc_list)
echo vce_ef2_v = $&vce_ef2_max
echo vce_pair_v = $&vce_pair_max
echo vce_tail_v = $&vce_tail_max
echo vbc_pair_mv = $&vbc_pair_max
echo vbc_tail_mv = $&vbc_tail_max
echo vce_max_v = $&vce_max
echo vbc_max_mv = $&vbc_max
.endc
.end
