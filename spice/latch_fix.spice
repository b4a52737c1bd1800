.subckt latch_fix vcc gnd dp dn ap an bp bn ckp ckn qp qn vbt

* LOADS
* The loads are 16 ohm below the plain latch's, because the five clock devices pull
* this latch's outputs further below dV on each clock edge.
xrcm vcc top gnd rsil w=2u l=10.2u b=0  $ 40 ohm, 48 mV at 1.2 mA and 27 C
xrlp top qp gnd rppd w=2u l=0.83u b=0  $ 143 ohm, dV 171 mV at 1.2 mA
xrln top qn gnd rppd w=2u l=0.83u b=0

* MAJORITY TRACK PAIRS
* Each pair has its own clock device, so the three pair currents add on the loads.
xqdp qn dp ed gnd npn13G2 Nx=1
xqdn qp dn ed gnd npn13G2 Nx=1
xqap qn ap ea gnd npn13G2 Nx=1
xqan qp an ea gnd npn13G2 Nx=1
xqbp qn bp eb gnd npn13G2 Nx=1
xqbn qp bn eb gnd npn13G2 Nx=1

* HOLD PAIR
xqhp qn qp eh gnd npn13G2 Nx=1
xqhn qp qn eh gnd npn13G2 Nx=1

* CLOCK DEVICES
* Three track devices against two hold devices: at a balanced clock a 2:1 vote nets a fifth of
* the tail against the hold pair's two fifths, the same ratio as in the plain latch.
xqcd ed ckp ec gnd npn13G2 Nx=1
xqca ea ckp ec gnd npn13G2 Nx=1
xqcb eb ckp ec gnd npn13G2 Nx=1
xqch1 eh ckn ec gnd npn13G2 Nx=1
xqch2 eh ckn ec gnd npn13G2 Nx=1

* TAIL
xqtail ec vbt es gnd npn13G2 Nx=1
xre es gnd gnd rppd w=2u l=1.67u b=0  $ 250 ohm drops 0.3 V at 1.2 mA

.ends latch_fix
