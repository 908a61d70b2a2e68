* 1 kHz tone sized for 0.8 Vpp differential out; the including deck sets gsel (0 or 1 on both pins)
.include ../circuits/preamp.spice

.param vin_cm={0.5*vdd} amp=0.05

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgain g 0 {gsel*vdd}
ibias vdd ibias 5u
itune vdd itune 0.5u

* MICROPHONE, 1 KOHM A LEG
vsp sp 0 dc {vin_cm} ac 0.5 sin({vin_cm} {amp} 1k 0 0 0)
vsn sn 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} {amp} 1k 0 0 180)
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
ac lin 1 1k 1k
let amp_new = 0.2 / mag(v(outp) - v(outn))
alterparam amp = $&amp_new
reset
save outp outn
tran 5u 22m 19.8m 5u
set wr_singlescale
set wr_vecnames
wrdata thd1k.dat v(outp) v(outn)
.endc
