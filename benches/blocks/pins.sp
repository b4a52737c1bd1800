Input return loss and iref pin voltage of the whole prescaler
.include ../../spice/prescaler.spice

* SUPPLY AND REFERENCE
vcc vcc 0 {vdd}
vref refsupply 0 {vdd}
iref refsupply iref dc 200u

* SOURCE, 50 OHM PER SIDE
* 1 V differential, so each side's wave is read straight off its pin
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50

xdut vcc 0 inp inn outp outn iref prescaler

* LOAD
rload outp outn 100
cload outp outn 50f

.control
set num_threads=1
save v(srcp) v(srcn) v(inp) v(inn) v(iref) v(outp) v(outn) v(xdut.vbt)

* INPUT RETURN LOSS PER SIDE
* Each side is judged against its own 50 ohm, with the other side driven in antiphase.
ac lin 3 24e9 36e9
let zp = v(inp)/((v(srcp) - v(inp))/50)
let zn = v(inn)/((v(srcn) - v(inn))/50)
let rlp = -db((zp - 50)/(zp + 50))
let rln = -db((zn - 50)/(zn + 50))
let rp = real(zp)
let xp = imag(zp)
meas ac return_loss_p_24g_db find rlp at=24e9
meas ac return_loss_n_24g_db find rln at=24e9
meas ac return_loss_p_30g_db find rlp at=30e9
meas ac return_loss_n_30g_db find rln at=30e9
meas ac zin_real_24g_ohm find rp at=24e9
meas ac zin_imag_24g_ohm find xp at=24e9
let return_loss_24g_db = min(return_loss_p_24g_db, return_loss_n_24g_db)
let return_loss_30g_db = min(return_loss_p_30g_db, return_loss_n_30g_db)
echo return_loss_24g_db = $&return_loss_24g_db
echo return_loss_30g_db = $&return_loss_30g_db

* IREF PIN
* A failed operating point would leave vbt near zero, so it is printed beside the pin.
dc iref 180u 220u 20u
meas dc iref_pin_180u_v find v(iref) at=180u
meas dc iref_pin_200u_v find v(iref) at=200u
meas dc iref_pin_220u_v find v(iref) at=220u
meas dc vbt_200u_v find v(xdut.vbt) at=200u

* OUTPUT COMMON-MODE LEVEL AT REST
* The ring rests balanced at the operating point, so both pins sit at the mid level of the swing.
meas dc out_cm_rest_v find v(outp) at=200u
.endc
.end
