.subckt latch vcc gnd dp dn ckp ckn qp qn vbt

* LOADS
* The drawn core puts 10 to 25 fF of wiring on each output, so the loads are low and the tail
* is 1.8 mA: the output RC, not the devices' fT, sets the latch's speed.
* The rsil common-mode resistor lowers the idle track node, so the off clock device stays
* under 1.45 V at 3.6 V. Its tempco gives less drop at -40 C, where the clock VBC is tight.
xrcm vcc top gnd rsil w=3u l=10.2u b=0  $ 27 ohm, 48 mV at 1.8 mA and 27 C
xrlp top qp gnd rppd w=3u l=0.95u b=0  $ 106 ohm, dV 190 mV at 1.8 mA
xrln top qn gnd rppd w=3u l=0.95u b=0

* TRACK PAIR
xqtp qn dp et gnd npn13G2 Nx=1
xqtn qp dn et gnd npn13G2 Nx=1

* HOLD PAIR
xqhp qn qp eh gnd npn13G2 Nx=1
xqhn qp qn eh gnd npn13G2 Nx=1

* CLOCK DEVICES
* Two hold devices against one track device give the hold pair two thirds of the tail at a
* balanced clock, and the track emitter resistor adds a little more. This holds the ring's
* free-running frequency near 5 GHz at tt, so it cannot lock to a quarter of the clock.
xqct et ckp ect gnd npn13G2 Nx=1
xrct ect ec gnd rsil w=3u l=4u b=0  $ 12 ohm, tempco close to that of VT
xqch1 eh ckn ec gnd npn13G2 Nx=1
xqch2 eh ckn ec gnd npn13G2 Nx=1

* TAILS
* two 0.9 mA halves, each at the density of the other vbt tails, so one vbt line serves all
xqtail1 ec vbt es1 gnd npn13G2 Nx=1
xre1 es1 gnd gnd rppd w=2u l=2.3u b=0  $ 333 ohm drops 0.3 V at 0.9 mA
xqtail2 ec vbt es2 gnd npn13G2 Nx=1
xre2 es2 gnd gnd rppd w=2u l=2.3u b=0

.ends latch
