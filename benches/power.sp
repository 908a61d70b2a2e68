power: idle supply power at 0 dB gain, bench bias and tuning currents included
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgain g 0 0
ibias vdd ibias 5u
itune vdd itune 0.5u

* MICROPHONE AT REST
vsp sp 0 {0.5*vdd}
vsn sn 0 {0.5*vdd}
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST, 2 PF ADC LOAD
xdut inp inn outp outn g g ibias itune vdd 0 preamp
cop outp 0 2p
con outn 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xdut.sump)={0.366*vdd} v(xdut.sumn)={0.366*vdd}

.control
save i(vdd)
tran 5u 2m 0 5u
set wr_singlescale
set wr_vecnames
wrdata power.dat i(vdd)
.endc
.end
