* two-level netlist for the flattener
.subckt pair vcc gnd ip in op on tail
xq1 op ip tail gnd npn13G2 Nx=1
xq2 on in tail gnd npn13G2
+ Nx=1
r1 vcc op 100 $ load
r2 vcc on 100
.ends pair
.subckt top vcc gnd a b y z
xp vcc gnd a b y z t pair
xqt t bias gnd gnd npn13g2 Nx=1
.ends top
