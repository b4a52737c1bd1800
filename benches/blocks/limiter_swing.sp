Limiter output swing at 24 GHz and device levels at 700 mV
.include ../../spice/bias.spice
.include ../../spice/limiter.spice
.include ../../spice/divcore.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* SOURCE
* A/2 per side in antiphase behind 50 ohm, A = 40 mV first and raised by alter below
vsrcp srcp 0 sin(0 0.02 24e9)
vsrcn srcn 0 sin(0 -0.02 24e9)
rsrcp srcp inp 50
rsrcn srcn inn 50

* LIMITER AND ITS LOAD
xdut vcc 0 inp inn ckp ckn vbt vin limiter
xcore vcc 0 ckp ckn qp qn vbt vfb divcore

.control
set num_threads=1
save v(inp) v(inn) v(ckp) v(ckn) v(xcore.k1p) v(xcore.k1n) v(vbt)
+ v(xdut.bp) v(xdut.bn) v(xdut.cp) v(xdut.cn) v(xdut.e) v(xdut.top) v(xdut.bl1) v(xdut.bm1) v(xdut.bl2) v(xdut.bm2)
+ v(xdut.et1) v(xdut.et2) v(xdut.et3) v(xdut.et4) v(xdut.o1p) v(xdut.o1n)
+ v(xdut.b2p) v(xdut.b2n) v(xdut.c2p) v(xdut.c2n) v(xdut.e2) v(xdut.e2t1) v(xdut.cf)
+ v(xdut.d1) v(xdut.dm1) v(xdut.d2) v(xdut.dm2)

* 48 input cycles; swings are read over the last 24
* 40 MV IN
tran 0.2p 2n
meas tran ckp_hi max v(ckp) from=1n
meas tran ckp_lo min v(ckp) from=1n
meas tran ckn_hi max v(ckn) from=1n
meas tran ckn_lo min v(ckn) from=1n
meas tran k1p_hi max v(xcore.k1p) from=1n
meas tran k1p_lo min v(xcore.k1p) from=1n
let pins = v(inp) - v(inn)
meas tran pins_pp pp pins from=1n
let swing_40mv_mv = 250*(ckp_hi - ckp_lo + ckn_hi - ckn_lo)
let core_40mv_mv = 500*(k1p_hi - k1p_lo)
let pins_40mv_mv = 500*pins_pp
echo swing_40mv_mv = $&swing_40mv_mv
echo core_40mv_mv = $&core_40mv_mv
echo pins_40mv_mv = $&pins_40mv_mv

* 100 MV IN
alter @vsrcp[sin] = [ 0 0.05 24e9 ]
alter @vsrcn[sin] = [ 0 -0.05 24e9 ]
tran 0.2p 2n
meas tran ckp_hi max v(ckp) from=1n
meas tran ckp_lo min v(ckp) from=1n
meas tran ckn_hi max v(ckn) from=1n
meas tran ckn_lo min v(ckn) from=1n
meas tran k1p_hi max v(xcore.k1p) from=1n
meas tran k1p_lo min v(xcore.k1p) from=1n
let pins = v(inp) - v(inn)
meas tran pins_pp pp pins from=1n
let swing_100mv_mv = 250*(ckp_hi - ckp_lo + ckn_hi - ckn_lo)
let core_100mv_mv = 500*(k1p_hi - k1p_lo)
let pins_100mv_mv = 500*pins_pp
echo swing_100mv_mv = $&swing_100mv_mv
echo core_100mv_mv = $&core_100mv_mv
echo pins_100mv_mv = $&pins_100mv_mv

* 700 MV IN
alter @vsrcp[sin] = [ 0 0.35 24e9 ]
alter @vsrcn[sin] = [ 0 -0.35 24e9 ]
tran 0.2p 2n
meas tran ckp_hi max v(ckp) from=1n
meas tran ckp_lo min v(ckp) from=1n
meas tran ckn_hi max v(ckn) from=1n
meas tran ckn_lo min v(ckn) from=1n
meas tran k1p_hi max v(xcore.k1p) from=1n
meas tran k1p_lo min v(xcore.k1p) from=1n
let pins = v(inp) - v(inn)
meas tran pins_pp pp pins from=1n
let swing_700mv_mv = 250*(ckp_hi - ckp_lo + ckn_hi - ckn_lo)
let core_700mv_mv = 500*(k1p_hi - k1p_lo)
let pins_700mv_mv = 500*pins_pp
echo swing_700mv_mv = $&swing_700mv_mv
echo core_700mv_mv = $&core_700mv_mv
echo pins_700mv_mv = $&pins_700mv_mv

* DEVICE LEVELS AT 700 MV
* Worst over the whole run. Devices that share all three terminals are one entry.
let vce_max_v = -1
let vbc_max_mv = -1000
set vce_device = none
set vbc_device = none

let vce = vecmax(v(xdut.cn) - v(xdut.e))
let vbc = 1000*vecmax(v(xdut.bp) - v(xdut.cn))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqp1-xqp4
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xqp1-xqp4
end

let vce = vecmax(v(xdut.cp) - v(xdut.e))
let vbc = 1000*vecmax(v(xdut.bn) - v(xdut.cp))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqn1-xqn4
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xqn1-xqn4
end

let vce = vecmax(v(xdut.e) - v(xdut.et1))
let vbc = 1000*vecmax(v(vbt) - v(xdut.e))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqt1
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xqt1-xqt4
end

let vce = vecmax(v(xdut.e) - v(xdut.et2))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqt2
end

let vce = vecmax(v(xdut.e) - v(xdut.et3))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqt3
end

let vce = vecmax(v(xdut.e) - v(xdut.et4))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqt4
end

let vce = vecmax(v(xdut.top) - v(xdut.o1p))
let vbc = 1000*vecmax(v(xdut.cp) - v(xdut.top))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqfp
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xqfp
end

let vce = vecmax(v(xdut.top) - v(xdut.o1n))
let vbc = 1000*vecmax(v(xdut.cn) - v(xdut.top))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqfn
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xqfn
end

* second pair, tail and output followers
let vce = vecmax(v(xdut.c2n) - v(xdut.e2))
let vbc = 1000*vecmax(v(xdut.b2p) - v(xdut.c2n))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xq2p1-xq2p2
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xq2p1-xq2p2
end

let vce = vecmax(v(xdut.c2p) - v(xdut.e2))
let vbc = 1000*vecmax(v(xdut.b2n) - v(xdut.c2p))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xq2n1-xq2n2
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xq2n1-xq2n2
end

let vce = vecmax(v(xdut.e2) - v(xdut.e2t1))
let vbc = 1000*vecmax(v(vbt) - v(xdut.e2))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xq2t1
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xq2t1-xq2t4
end

let vce = vecmax(v(xdut.cf) - v(ckp))
let vbc = 1000*vecmax(v(xdut.c2p) - v(xdut.cf))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xq2fp
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xq2fp
end

let vce = vecmax(v(xdut.cf) - v(ckn))
let vbc = 1000*vecmax(v(xdut.c2n) - v(xdut.cf))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xq2fn
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xq2fn
end

* bleed multipliers
let vce = vecmax(v(xdut.bl1) - v(xdut.bl2))
let vbc = 1000*vecmax(v(xdut.bm1) - v(xdut.bl1))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqm1
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xqm1
end

let vce = vecmax(v(xdut.bl2))
let vbc = 1000*vecmax(v(xdut.bm2) - v(xdut.bl2))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xqm2
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xqm2
end

let vce = vecmax(v(xdut.d1) - v(xdut.d2))
let vbc = 1000*vecmax(v(xdut.dm1) - v(xdut.d1))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xq2m1
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xq2m1
end

let vce = vecmax(v(xdut.d2))
let vbc = 1000*vecmax(v(xdut.dm2) - v(xdut.d2))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_device = xdut.xq2m2
end
if vbc > vbc_max_mv
  let vbc_max_mv = vbc
  set vbc_device = xdut.xq2m2
end

echo vce_max_v = $&vce_max_v
echo vbc_max_mv = $&vbc_max_mv
echo worst VCE device: $vce_device
echo worst VBC device: $vbc_device
.endc
.end
