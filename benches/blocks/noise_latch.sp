Latch noise referred to the clock pair at a balanced clock
.include ../../spice/bias.spice
.include ../../spice/follower.spice
.include ../../spice/latch.spice

* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc refin dc 200u
xbias vcc 0 refin vbt vfb vin bias

* BALANCED CLOCK
* A follower at rest gives vck, and both clock bases sit on it. The noise input is a 0 V source
* in series with ckp, so input noise is referred to the clock pair's differential base voltage.
* Bench resistors are noiseless, so only the latch, its bias and the follower count.
vrest rest 0 {vdd/2}
rrestp rest restp 100 noisy=0
rrestn rest restn 100 noisy=0
xref vcc 0 restp restn vck vckn vfb follower
vdrive ckp vck dc 0 ac 1

* DATA
vdatap datap_src 0 dc {vdd-0.05}
vdatan datan_src 0 dc {vdd-0.24}
rdatap datap_src dp 100 noisy=0
rdatan datan_src dn 100 noisy=0

xdut vcc 0 dp dn ckp vck qp qn vbt latch

* OUTPUTS HELD AT THEIR CROSSING
* A balanced clock with the outputs open has no rest point that moves with the clock: the latch
* simply follows its data. Both outputs are therefore held at mid-swing, where the hold pair is
* balanced as at an output edge, and the bench reads the differential current into them. That
* current is the track clock device's collector current plus every device's and load's noise at
* the outputs. Both see the same output impedance, so their ratio does not depend on it.
vhold hold 0 dc {vdd-0.14}
vsensep qp hold dc 0
vsensen qn hold dc 0
bsense sense 0 v=i(vsensep)-i(vsensen)  $ 1 V per A

.control
set num_threads=1
op
let output_current_ma = 1000*(i(vsensep) - i(vsensen))
echo output_current_ma = $&output_current_ma

* BAND
noise v(sense) vdrive lin 991 1e9 100e9
let output_noise_a = onoise_total
echo output_noise_a = $&output_noise_a
set output_noise = $&output_noise_a

* TRANSCONDUCTANCE OF THE CLOCK PAIR
noise v(sense) vdrive lin 1 24e9 24e9
let gm_24g = onoise_spectrum/inoise_spectrum
let input_density_24g = inoise_spectrum
echo gm_24g_s = $&gm_24g
echo input_density_24g_v_per_rthz = $&input_density_24g
set gm_24g = $&gm_24g

noise v(sense) vdrive lin 1 1e9 1e9
let gm_1g = onoise_spectrum/inoise_spectrum
echo gm_1g_s = $&gm_1g

noise v(sense) vdrive lin 1 100e9 100e9
let gm_100g = onoise_spectrum/inoise_spectrum
echo gm_100g_s = $&gm_100g

* The clock's 24 GHz swing is what moves an output edge, so the band's noise is referred
* through the transconductance at 24 GHz.
let latch_noise_v = $output_noise/$gm_24g
echo latch_noise_v = $&latch_noise_v
.endc
.end
