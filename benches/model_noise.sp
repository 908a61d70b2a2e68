model_noise: input-referred noise density at every code
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
bg0 g0 0 v = v(vdd) * v(sel0)   ; pins at VSS or VDD as the selects are 0 or 1
bg1 g1 0 v = v(vdd) * v(sel1)
ibias vdd ibias 5u
itune vdd itune 0.5u

* MICROPHONE, 1 KOHM A LEG
vdiff d 0 dc 0 ac 1
vcm cm 0 {0.5*vdd}
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST, 2 PF ADC LOAD
xdut inp inn outp outn g0 g1 ibias itune vdd 0 preamp
cop outp 0 2p
con outn 0 2p

* KLU gives wrong .noise results, so the Sparse solver is used.
.option sparse

* OPERATING POINT GUESS
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xdut.sump)={0.366*vdd} v(xdut.sumn)={0.366*vdd}

.control
set wr_singlescale
set wr_vecnames

* CODES 0 TO 3
* Every noise analysis leaves its density in a plot of its own, noise1, noise3 and so on.
noise v(outp, outn) vdiff dec 20 10 25k
setplot noise1
wrdata model_noise_0.dat inoise_spectrum
alter vsel0 dc = 1
noise v(outp, outn) vdiff dec 20 10 25k
setplot noise3
wrdata model_noise_1.dat inoise_spectrum
alter vsel0 dc = 0
alter vsel1 dc = 1
noise v(outp, outn) vdiff dec 20 10 25k
setplot noise5
wrdata model_noise_2.dat inoise_spectrum
alter vsel0 dc = 1
noise v(outp, outn) vdiff dec 20 10 25k
setplot noise7
wrdata model_noise_3.dat inoise_spectrum
.endc
.end
