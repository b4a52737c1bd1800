.subckt bias vcc gnd iref vbt vfb vin

* TAIL MIRROR
xqref refc vbt refe gnd npn13G2 Nx=1
xrref refe gnd gnd rppd w=1u l=7.51u b=0  $ 2.0k, 0.37 V at 0.19 mA covers the Vbe gap to the 1.2 mA tails
xrdrop iref refc gnd rppd w=1u l=11.4u b=0  $ 3.0k, 0.6 V holds xqref near VCE 1.1 V
xhelper helpc iref vbt gnd npn13G2 Nx=1
xrbleed vbt gnd gnd rppd w=1u l=30u b=0  $ 7.8k, 150 uA sets the helper current whatever the tails draw

* LOOP NODE LOAD
* Self-heating gives xqref a negative output conductance of about 1 uS below 30 MHz, more than
* the helper's input conductance when beta is high. 150k to gnd keeps the node's conductance
* positive and costs 13 uA of the reference current.
xrnode iref gnd gnd rppd w=1u l=583u b=0

* HELPER COLLECTOR
* A 0.75 VCC divider with 1.5k source resistance holds the helper under VCE 1.5 V at 3.6 V,
* 125 C (bcs) and its base-collector junction under 0.3 V at 3.0 V, -40 C (wcs).
xrhtop vcc helpc gnd rppd w=1u l=7.53u b=0  $ 2.0k
xrhbot helpc gnd gnd rppd w=1u l=22.9u b=0  $ 5.95k

* COMPENSATION AND DECOUPLING
xccomp iref gnd cap_cmim w=18u l=18u  $ 0.49 pF, dominant pole on the helper base
xcvbt vbt gnd cap_cmim w=36u l=36u  $ 1.9 pF

* VFB DIVIDER
* vfb = (1 - k) VCC + 3 k Vbe, k = R top / (R top + R bottom) = 0.40
xrfbtop vcc vfb gnd rppd w=1u l=3.1u b=0  $ 0.87k
xrfbbot vfb fbd1 gnd rppd w=1u l=4.79u b=0  $ 1.30k
xdfb1 fbd1 fbd1 fbd2 gnd npn13G2 Nx=1
xdfb2 fbd2 fbd2 fbd3 gnd npn13G2 Nx=1
xdfb3 fbd3 fbd3 gnd gnd npn13G2 Nx=1
xcvfb vfb gnd cap_cmim w=26u l=26u  $ 1.0 pF

* VIN DIVIDER
* vin = (1 - k) VCC + k Vbe with k = 0.5, 2.06 V at 3.3 V, 27 C. The limiter's five level
* limits close with about 55 mV each at k = 0.5 and only 26 mV at k = 0.486.
xrintop vcc vin gnd rppd w=1u l=15.85u b=0  $ 4.15k
xrinbot vin ind1 gnd rppd w=1u l=15.85u b=0  $ 4.15k
xdin1 ind1 ind1 gnd gnd npn13G2 Nx=1
xcvin vin gnd cap_cmim w=26u l=26u  $ 1.0 pF

* WIRE LOAD ESTIMATES
* Every cap_cmim here has its bottom plate on gnd, so no bottom-plate estimate is added.
cwiref iref gnd 2f
cwrefc refc gnd 2f
cwhelpc helpc gnd 2f
cwvbt vbt gnd 10f
cwvfb vfb gnd 10f
cwvin vin gnd 10f

.ends bias
