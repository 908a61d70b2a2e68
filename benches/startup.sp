startup: power-up from 0 V at 15.6 dB gain, 10 us supply ramp
.include ../circuits/preamp.spice

* SUPPLY, BIAS AND GAIN PINS RAMP TOGETHER
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vgain g 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias dc 5u pwl(0 0 10u 5u)
itune vdd itune dc 0.5u pwl(0 0 10u 0.5u)
* 10 pF on each bias pin, as on a decoupled reference line, and a current tolerance below the
* default 1 pA, because the pseudo-resistors work at nA. Without both the solver stalls on the
* ibias node while the outputs slew back from the supply ramp.
cibias ibias 0 10p
citune itune 0 10p

* MICROPHONE AT REST
vsp sp 0 dc {0.5*vdd} pwl(0 0 10u {0.5*vdd})
vsn sn 0 dc {0.5*vdd} pwl(0 0 10u {0.5*vdd})
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST, 2 PF ADC LOAD
xdut inp inn outp outn g g ibias itune vdd 0 preamp
cop outp 0 2p
con outn 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xdut.sump)={0.366*vdd} v(xdut.sumn)={0.366*vdd}

* A truncation-error tolerance of 1 in place of 7, because with the switched cap bank the
* solver stalled on the ibias node at slow_cold, 78 us into the run and well after the ramp.
.option abstol=1e-13 trtol=1

.control
* The intended operating point: the same circuit, corner and code, solved at full supply.
op
let target_p = v(outp)
let target_n = v(outn)
let target_sp = v(xdut.sump)
let target_sn = v(xdut.sumn)
echo "$&target_p,$&target_n,$&target_sp,$&target_sn" > startup_target.txt
save outp outn xdut.sump xdut.sumn
* No uic: with the noopiter option, ngspice finds no initial solution after uic and stops at
* the first time point. The transient's own operating point at time 0, with every source at
* 0 V, is the unpowered state.
tran 20u 200m 0 20u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
.endc
.end
