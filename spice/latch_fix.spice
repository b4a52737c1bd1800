.subckt latch_fix vcc gnd dp dn ap an bp bn ckp ckn qp qn vbt

* LOADS
* The loads are 9 ohm above the plain latch's. In four of the six ring states this latch
* decides on a 2:1 vote and stores only a third of its swing, and with 95 ohm loads a change
* of Q3 early in the hold phase got through on mismatch samples at 40 mV, fast_hot (divide by 5).
xrcm vcc top gnd rsil w=3u l=10.2u b=0  $ 27 ohm, 48 mV at 1.8 mA and 27 C
xrlp top qp gnd rppd w=3u l=1.06u b=0  $ 115 ohm, dV 207 mV at 1.8 mA
xrln top qn gnd rppd w=3u l=1.06u b=0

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

* TAILS
xqtail1 ec vbt es1 gnd npn13G2 Nx=1
xre1 es1 gnd gnd rppd w=2u l=2.3u b=0  $ 333 ohm drops 0.3 V at 0.9 mA
xqtail2 ec vbt es2 gnd npn13G2 Nx=1
xre2 es2 gnd gnd rppd w=2u l=2.3u b=0

.ends latch_fix
