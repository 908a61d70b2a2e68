function: 1 kHz tone through gain codes 0, 1, 2 and 3, 25 ms at each
.include ../circuits/preamp.spice

.param vin_cm={0.5*vdd} amp=33.3m

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 5u
itune vdd itune 0.5u

* GAIN PINS, 100 NS EDGES
vg0 g0 0 pwl(0 0 25m 0 25.0001m {vdd} 50m {vdd} 50.0001m 0 75m 0 75.0001m {vdd})
vg1 g1 0 pwl(0 0 50m 0 50.0001m {vdd})

* MICROPHONE, 1 KOHM A LEG
vsp sp 0 dc {vin_cm} sin({vin_cm} {amp} 1k 0 0 0)
vsn sn 0 dc {vin_cm} sin({vin_cm} {amp} 1k 0 0 180)
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST, 2 PF ADC LOAD
xdut inp inn outp outn g0 g1 ibias itune vdd 0 preamp
cop outp 0 2p
con outn 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xdut.sump)={0.366*vdd} v(xdut.sumn)={0.366*vdd}

.control
save inp inn outp outn
tran 20u 100m 0 20u
set wr_singlescale
set wr_vecnames
wrdata function.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
