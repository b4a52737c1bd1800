Limiter noise at the first clock pair's bases
.include ../../spice/bias.spice
.include ../../spice/limiter.spice
.include ../../spice/divcore.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* SOURCE
* One floating source gives the open-circuit differential voltage, so input noise is referred
* to it. The source resistors are noiseless: the 50 ohm source's own noise belongs to the VCO.
vsrc srcp srcn dc 0 ac 1
rcmp srcp 0 1meg noisy=0
rcmn srcn 0 1meg noisy=0
rsrcp srcp inp 50 noisy=0
rsrcn srcn inn 50 noisy=0

* LIMITER AND ITS LOAD
xdut vcc 0 inp inn ckp ckn vbt vin limiter
xcore vcc 0 ckp ckn qp qn vbt vfb divcore

.control
set num_threads=1
op

* BAND
* 1 to 100 GHz in 0.1 GHz steps. Below 1 GHz the follower's bias resistors dominate, and that
* noise moves the edges slowly, so it is integrated apart, as is the tail above 100 GHz.
noise v(xcore.k1p,xcore.k1n) vsrc lin 991 1e9 100e9
let limiter_noise_v = onoise_total
echo limiter_noise_v = $&limiter_noise_v

noise v(xcore.k1p,xcore.k1n) vsrc dec 50 10e6 1e9
let below_band_noise_v = onoise_total
echo below_band_noise_v = $&below_band_noise_v

noise v(xcore.k1p,xcore.k1n) vsrc dec 50 100e9 400e9
let above_band_noise_v = onoise_total
echo above_band_noise_v = $&above_band_noise_v

* SPOT DENSITIES
noise v(xcore.k1p,xcore.k1n) vsrc lin 1 24e9 24e9
let density_24g = onoise_spectrum
let input_density_24g = inoise_spectrum
let gain_24g = density_24g/input_density_24g
echo density_24g_v_per_rthz = $&density_24g
echo input_density_24g_v_per_rthz = $&input_density_24g
echo gain_24g = $&gain_24g

noise v(xcore.k1p,xcore.k1n) vsrc lin 1 100e6 100e6
let density_100m = onoise_spectrum
echo density_100m_v_per_rthz = $&density_100m

noise v(xcore.k1p,xcore.k1n) vsrc lin 1 100e9 100e9
let density_100g = onoise_spectrum
echo density_100g_v_per_rthz = $&density_100g
.endc
.end
