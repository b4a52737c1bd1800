.subckt latch vcc gnd dp dn ckp ckn qp qn vbt

* LOADS
* The rsil common-mode resistor lowers the idle track node, so the off clock device stays
* under 1.45 V at 3.6 V. Its tempco gives less drop at -40 C, where the clock VBC is tight.
xrcm vcc top gnd rsil w=2u l=10.2u b=0  $ 40 ohm, 48 mV at 1.2 mA and 27 C
xrlp top qp gnd rppd w=2u l=0.96u b=0  $ 159 ohm, dV 190 mV at 1.2 mA, 209 mV with wcs sheet
xrln top qn gnd rppd w=2u l=0.96u b=0

* TRACK PAIR
xqtp qn dp et gnd npn13G2 Nx=1
xqtn qp dn et gnd npn13G2 Nx=1

* HOLD PAIR
xqhp qn qp eh gnd npn13G2 Nx=1
xqhn qp qn eh gnd npn13G2 Nx=1

* CLOCK DEVICES
* Two hold devices against one track device give the hold pair two thirds of the tail at a
* balanced clock, and the track emitter resistor adds a little more. This holds the ring's
* free-running frequency near a sixth of 27 GHz, so it cannot lock to a quarter of the clock.
xqct et ckp ect gnd npn13G2 Nx=1
xrct ect ec gnd rsil w=2u l=4u b=0  $ 18 ohm, tempco close to that of VT
xqch1 eh ckn ec gnd npn13G2 Nx=1
xqch2 eh ckn ec gnd npn13G2 Nx=1

* TAIL
* fT 315 GHz at 1.2 mA and VCE 1.2 V (tables/npn13g2_gm_ft.csv)
xqtail ec vbt es gnd npn13G2 Nx=1
xre es gnd gnd rppd w=2u l=1.67u b=0  $ 250 ohm drops 0.3 V at 1.2 mA

.ends latch
