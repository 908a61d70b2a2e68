bandwidth: upper -3 dB frequency at 15.6 dB gain
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgain g 0 {vdd}
ibias vdd ibias 5u
itune vdd itune 0.5u

* MICROPHONE, 1 KOHM A LEG
vsp sp 0 dc {0.5*vdd} ac 0.5
vsn sn 0 dc {0.5*vdd} ac 0.5 180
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
ac dec 40 100 100meg
let gain = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata bandwidth.dat gain
.endc
.end
