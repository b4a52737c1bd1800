.subckt bias vcc gnd iref vbt vfb vin

* TAIL MIRROR
* A quarter of the 2.0k degeneration is rsil, so vbt sits 16 mV lower at -40 C (wcs) and 20 to
* 35 mV higher at 125 C than with rppd alone. Every vbt tail gains that room, toward saturation
* when cold and toward VCE 1.5 V when hot, and the tail currents rise about 6 % at 125 C.
xqref refc vbt refe gnd npn13G2 Nx=1
xrref refe refm gnd rsil w=1u l=71u b=0  $ 0.50k
xrref2 refm gnd gnd rppd w=1u l=5.6u b=0  $ 1.51k, 0.37 V in all at 0.19 mA covers the Vbe gap to the tails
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
* vfb = a VCC + (1 - a) 3 Vbe with a = R bottom / (R top + R bottom). The top is rsil (+3100 ppm/K)
* and half the bottom is rhigh (-2300 ppm/K), so a is 0.70 at 27 C, 0.77 at -40 C (wcs) and 0.61
* at 125 C (bcs). A fixed ratio moves vck four times more at 3.6 V, 125 C than at 3.0 V, -40 C, so
* it cannot lift the latch tail collectors where they saturate without pushing the tails past
* VCE 1.5 V where they are hot.
xrfbtop vcc vfb gnd rsil w=1u l=95u b=0  $ 0.67k
xrfbbot vfb fbh gnd rppd w=1u l=2.82u b=0  $ 0.78k
xrfbhi fbh fbd1 gnd rhigh w=2u l=1u b=0  $ 0.79k
xdfb1 fbd1 fbd1 fbd2 gnd npn13G2 Nx=1
xdfb2 fbd2 fbd2 fbd3 gnd npn13G2 Nx=1
xdfb3 fbd3 fbd3 gnd gnd npn13G2 Nx=1
xcvfb vfb gnd cap_cmim w=26u l=26u  $ 1.0 pF

* VIN DIVIDER
* vin = (1 - k) VCC + k Vbe with k = 0.5 at 27 C, 2.06 V at 3.3 V. The limiter's level limits
* close with about 55 mV each at k = 0.5 and only 26 mV at k = 0.486. 4 % of the top is rsil,
* which lifts vin 6 mV at 3.0 V, -40 C and lowers it 5 mV at 3.6 V, 125 C, both away from the
* limiter tail's limits.
xrintop vcc vint gnd rppd w=1u l=15.13u b=0  $ 3.98k
xrintops vint vin gnd rsil w=1u l=23.7u b=0  $ 0.17k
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
