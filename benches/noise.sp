noise: input-referred noise at 15.6 dB gain, source legs included
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgain g 0 {vdd}
ibias vdd ibias 5u
itune vdd itune 0.5u

* MICROPHONE, 1 KOHM A LEG
* One differential source, split by the testbench only, so .noise has a single input.
vdiff d 0 dc 0 ac 1
vcm cm 0 {0.5*vdd}
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST, 2 PF ADC LOAD
xdut inp inn outp outn g g ibias itune vdd 0 preamp
cop outp 0 2p
con outn 0 2p

* KLU gives wrong .noise results, so the Sparse solver is used.
.option sparse

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xdut.sump)={0.366*vdd} v(xdut.sumn)={0.366*vdd}

.control
noise v(outp, outn) vdiff dec 40 20 40k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
