.subckt outbuf vcc gnd ip in outp outn vbt vfb

* FIRST FOLLOWERS
xqe1p vcc ip e1p gnd npn13G2 Nx=1
xqe1n vcc in e1n gnd npn13G2 Nx=1
xre1p e1p gnd gnd rppd w=1u l=35u b=0  $ 9.1k, 0.25 mA at tt
xre1n e1n gnd gnd rppd w=1u l=35u b=0

* SECOND FOLLOWERS
* The diode holds the shared collector one Vbe under VCC, so EF2 stays near VBC 0 and under
* VCE 1.1 V at both supply ends, whatever its current.
xqc2 vcc vcc c2 gnd npn13G2 Nx=1
xqe2p c2 e1p e2p gnd npn13G2 Nx=1
xqe2n c2 e1n e2n gnd npn13G2 Nx=1
xre2p e2p gnd gnd rppd w=1u l=9.6u b=0  $ 2.54k
xre2n e2n gnd gnd rppd w=1u l=9.6u b=0

* LEVEL SHIFT
* Two Vbe under a collector-level signal leave no room for the pair over a vbt tail at 3.0 V,
* -40 C, so each pair base hangs between EF2 and the lift node: 0.37 of EF2's level through R1
* and 0.63 of the lift through R2, which holds the pair emitters high enough for the vbt tails at
* 3.0 V, -40 C. C1 passes 0.7 of each edge. The DC path carries a held state's difference
* as well, so the caps hold almost the charge of the running state and the pins are right
* from the first core edge.
xr1p e2p pbp gnd rppd w=1u l=20.8u b=0  $ 5.41k
xr1n e2n pbn gnd rppd w=1u l=20.8u b=0
xr2p lift pbp gnd rppd w=1u l=12.3u b=0  $ 3.23k
xr2n lift pbn gnd rppd w=1u l=12.3u b=0
xc1p pbp e2p cap_cmim w=10u l=10u  $ 150 fF against about 65 fF of pair input
xc1n pbn e2n cap_cmim w=10u l=10u
cbotp e2p gnd 3f  $ bottom plate estimate, 0.03 fF/um2 of 100 um2
cbotn e2n gnd 3f  $ bottom plate estimate, 0.03 fF/um2 of 100 um2

* LIFT REFERENCE
* Three diodes fall with temperature as the two follower drops rise, which keeps the pair
* emitters flat. The series resistor lets the lift climb with VCC, so the pair emitters follow
* the collectors at 3.6 V.
xrlift vcc lift gnd rppd w=1u l=3.8u b=0  $ 1.21k, 0.45 mA at 3.0 V, -40 C
xrls lift ls gnd rppd w=2u l=1.0u b=0  $ 164 ohm
xdl1 ls ls dl1 gnd npn13G2 Nx=1
xdl2 dl1 dl1 dl2 gnd npn13G2 Nx=1
xdl3 dl2 dl2 gnd gnd npn13G2 Nx=1
xclift lift gnd cap_cmim w=20u l=20u  $ 600 fF

* OUTPUT PAIR
xqop1 outn pbp tail gnd npn13G2 Nx=1
xqop2 outn pbp tail gnd npn13G2 Nx=1
xqop3 outn pbp tail gnd npn13G2 Nx=1
xqop4 outn pbp tail gnd npn13G2 Nx=1
xqon1 outp pbn tail gnd npn13G2 Nx=1
xqon2 outp pbn tail gnd npn13G2 Nx=1
xqon3 outp pbn tail gnd npn13G2 Nx=1
xqon4 outp pbn tail gnd npn13G2 Nx=1

* LOADS
xrlp cm outp gnd rppd w=10u l=10.9u b=0  $ 290 ohm, 43 ohm of transfer into 100 ohm
xrln cm outn gnd rppd w=10u l=10.9u b=0
xrcm vcc cm gnd rppd w=20u l=0.5u b=0  $ 9.5 ohm

* TAIL
* Three vbt tails carry 3.6 mA and the resistor 2.1 mA at tt. The resistor's current is the tail
* node over rppd, so its part of the common-mode drop follows the loads' sheet resistance and grows
* with VCC. The vbt tails' part follows neither, and with five of them the drop moved by 90 mV
* against the pair's emitters between the resistor corners.
xqt1 tail vbt te1 gnd npn13G2 Nx=1
xqt2 tail vbt te2 gnd npn13G2 Nx=1
xqt3 tail vbt te3 gnd npn13G2 Nx=1
xrt1 te1 gnd gnd rppd w=2u l=1.67u b=0  $ 250 ohm drops 0.3 V at 1.2 mA
xrt2 te2 gnd gnd rppd w=2u l=1.67u b=0
xrt3 te3 gnd gnd rppd w=2u l=1.67u b=0
xrtail tail gnd gnd rppd w=2u l=4.54u b=0  $ 620 ohm

* WIRE LOAD ESTIMATES
cwe1p e1p gnd 2f
cwe1n e1n gnd 2f
cwe2p e2p gnd 3f
cwe2n e2n gnd 3f
cwpbp pbp gnd 5f
cwpbn pbn gnd 5f
cwtail tail gnd 5f
cwcm cm gnd 5f
cwoutp outp gnd 5f
cwoutn outn gnd 5f

.ends outbuf
