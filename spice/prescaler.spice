.include bias.spice
.include limiter.spice
.include divcore.spice
.include outbuf.spice

.subckt prescaler vcc gnd inp inn outp outn iref

* REFERENCES
xbias vcc gnd iref vbt vfb vin bias

* INPUT LIMITER
xlim vcc gnd inp inn ckp ckn vbt vin limiter

* DIVIDER CORE
xcore vcc gnd ckp ckn divp divn vbt vfb divcore

* OUTPUT BUFFER
xbuf vcc gnd divp divn outp outn vbt vfb outbuf

* WIRE LOAD ESTIMATES
* Pins to limiter and limiter to core are short; the reference lines run the length of the block.
cwinp inp gnd 5f
cwinn inn gnd 5f
cwckp ckp gnd 10f
cwckn ckn gnd 10f
cwdivp divp gnd 5f
cwdivn divn gnd 5f
cwoutp outp gnd 10f
cwoutn outn gnd 10f
cwvbt vbt gnd 30f
cwvfb vfb gnd 20f
cwvin vin gnd 5f

.ends prescaler
