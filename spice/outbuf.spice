.subckt outbuf vcc gnd ip in outp outn vbt vfb

* FIRST FOLLOWERS
xqe1p vcc ip e1p gnd npn13G2 Nx=1
xqe1n vcc in e1n gnd npn13G2 Nx=1
xre1p e1p gnd gnd rppd w=1u l=22.7u b=0  $ 5.9k, 0.4 mA keeps the load on S3 small
xre1n e1n gnd gnd rppd w=1u l=22.7u b=0

* COUPLING
* 150 fF into 50 fF passes 0.7 of the swing. With the whole swing, the first cycles after the
* operating point (before the coupling settles) lift the pair bases far enough to saturate the
* pair at 3.0 V, -40 C and push the tail past VCE 1.45 V at 3.6 V, 125 C.
xccp e2bp e1p cap_cmim w=10u l=10u
xccn e2bn e1n cap_cmim w=10u l=10u
xcsp e2bp gnd cap_cmim w=5.8u l=5.8u
xcsn e2bn gnd cap_cmim w=5.8u l=5.8u
cbotp e1p gnd 3f  $ bottom plate estimate, 0.03 fF/um2 of 100 um2
cbotn e1n gnd 3f  $ bottom plate estimate, 0.03 fF/um2 of 100 um2

* SECOND FOLLOWERS
xrbp vfb e2bp gnd rppd w=1u l=5.7u b=0  $ 1.5k, high-pass corner near 500 MHz with 0.21 pF
xrbn vfb e2bn gnd rppd w=1u l=5.7u b=0
xrc2 vcc c2 gnd rppd w=4u l=1.95u b=0  $ 143 ohm, 0.1 V at 0.7 mA
xqe2p c2 e2bp e2p gnd npn13G2 Nx=1
xqe2n c2 e2bn e2n gnd npn13G2 Nx=1
xre2p e2p gnd gnd rppd w=1u l=23.07u b=0  $ 6.0k, 0.35 mA at the vck level
xre2n e2n gnd gnd rppd w=1u l=23.07u b=0

* OUTPUT PAIR
* Six Nx=1 devices per side run at 0.6 mA each at the crossing, where the shared emitter is
* lowest. Their low Vbe there, and the low follower current above, keep the tail under
* VBC 0.25 V at 3.0 V, -40 C.
xqop1 outn e2p tail gnd npn13G2 Nx=1
xqop2 outn e2p tail gnd npn13G2 Nx=1
xqop3 outn e2p tail gnd npn13G2 Nx=1
xqop4 outn e2p tail gnd npn13G2 Nx=1
xqop5 outn e2p tail gnd npn13G2 Nx=1
xqop6 outn e2p tail gnd npn13G2 Nx=1
xqon1 outp e2n tail gnd npn13G2 Nx=1
xqon2 outp e2n tail gnd npn13G2 Nx=1
xqon3 outp e2n tail gnd npn13G2 Nx=1
xqon4 outp e2n tail gnd npn13G2 Nx=1
xqon5 outp e2n tail gnd npn13G2 Nx=1
xqon6 outp e2n tail gnd npn13G2 Nx=1

* LOADS
xrlp cm outp gnd rppd w=10u l=5.5u b=0  $ 150 ohm, 37.5 ohm of transfer into 100 ohm
xrln cm outn gnd rppd w=10u l=5.5u b=0
xrcm vcc cm gnd rppd w=20u l=3.6u b=0  $ 50 ohm, 0.35 V at 7 mA

* TAIL
* Four vbt tails carry 4.8 mA. The resistor carries the other 2.4 mA at 3.3 V, and its share
* follows the shared emitter, so it grows with VCC and scales as 1/R over the res corners. That
* lowers the outputs at 3.6 V and lifts them at 3.0 V, which the output pair needs to stay under
* VCE 1.45 V at 3.6 V, -40 C (bcs) and under VBC 0.25 V at 3.0 V, -40 C (wcs).
xqt1 tail vbt te1 gnd npn13G2 Nx=1
xqt2 tail vbt te2 gnd npn13G2 Nx=1
xqt3 tail vbt te3 gnd npn13G2 Nx=1
xqt4 tail vbt te4 gnd npn13G2 Nx=1
xrt1 te1 gnd gnd rppd w=2u l=1.67u b=0  $ 250 ohm drops 0.3 V at 1.2 mA
xrt2 te2 gnd gnd rppd w=2u l=1.67u b=0
xrt3 te3 gnd gnd rppd w=2u l=1.67u b=0
xrt4 te4 gnd gnd rppd w=2u l=1.67u b=0
xrtail tail gnd gnd rppd w=10u l=20.5u b=0  $ 540 ohm

* WIRE LOAD ESTIMATES
cwe1p e1p gnd 2f
cwe1n e1n gnd 2f
cwe2bp e2bp gnd 2f
cwe2bn e2bn gnd 2f
cwe2p e2p gnd 5f
cwe2n e2n gnd 5f
cwtail tail gnd 5f
cwcm cm gnd 5f
cwoutp outp gnd 5f
cwoutn outn gnd 5f

.ends outbuf
