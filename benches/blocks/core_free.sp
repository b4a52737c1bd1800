Divider core free-running frequency
.include ../../spice/bias.spice
.include ../../spice/divcore.spice
.include ../../spice/outbuf.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
vcoremeter vcc vcccore 0
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* CLOCK AT REST
vrest rest 0 {vdd/2}
rckp rest ckp 100
rckn rest ckn 100

xcore vcccore 0 ckp ckn qp qn vbt vfb divcore

* OUTPUT BUFFER AND SYNTHESIZER INPUT
xbuf vcc 0 qp qn outp outn vbt vfb outbuf
rload outp outn 100
cload outp outn 50f

* Start M1 off balance, because a perfectly symmetric ring can rest at its balance point.
.ic v(xcore.m1p)={vdd-0.05} v(xcore.m1n)={vdd-0.25}

.control
set num_threads=1
save v(qp) v(qn) i(vcoremeter)
tran 0.5p 6n

let vq = v(qp) - v(qn)
meas tran swing pp vq from=2n to=6n
meas tran icore avg i(vcoremeter) from=2n to=6n
let icore_ma = 1000*icore
let swing_mv = 500*swing
echo core_ma = $&icore_ma
echo swing_mv = $&swing_mv
if swing > 0.1
  meas tran first when vq=0 rise=1 td=2n
  meas tran last when vq=0 rise=5 td=2n
  let free = 4e-9/(last - first)
  echo free_ghz = $&free
else
  echo no oscillation at qp/qn after 2 ns
  echo free_ghz = 0
end
.endc
.end
