direct_wait: code 0 to 3 at a positive peak of a 1 kHz tone, against an instance held at code 3
.include ../circuits/preamp.spice

* The tone is -6 dBFS at code 3 (0.45 Vpp differential at 12/2). The pins change at the 41st
* positive peak, after 40 ms in which the summing nodes of the code-0 instance settle.
.param vin_cm={0.5*vdd} out_vpp=0.45 change=40.25m

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vhigh hi 0 {vdd}
ibias vdd ibias 5u
itune vdd itune 0.5u
ibref vdd ibref 5u
itref vdd itref 0.5u

* GAIN PINS, 10 NS EDGE
vcode code 0 pwl(0 0 {change} 0 {change+1e-8} {vdd})

* MICROPHONE, 1 KOHM A LEG FOR EACH INSTANCE
vsp sp 0 dc {vin_cm} sin({vin_cm} {0.25*out_vpp/6} 1k 0 0 0)
vsn sn 0 dc {vin_cm} sin({vin_cm} {0.25*out_vpp/6} 1k 0 0 180)
rsp sp inp 1k
rsn sn inn 1k
rrp sp irp 1k
rrn sn irn 1k

* INSTANCE UNDER TEST AND REFERENCE AT CODE 3, 2 PF ADC LOAD
xdut inp inn outp outn code code ibias itune vdd 0 preamp
xref irp irn refp refn hi hi ibref itref vdd 0 preamp
cop outp 0 2p
con outn 0 2p
crp refp 0 2p
crn refn 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xdut.sump)={0.366*vdd} v(xdut.sumn)={0.366*vdd}
.nodeset v(refp)={0.366*vdd} v(refn)={0.366*vdd} v(xref.sump)={0.366*vdd} v(xref.sumn)={0.366*vdd}

.control
save outp outn refp refn
tran 10u 85m 0 10u
set wr_singlescale
set wr_vecnames
wrdata direct_wait.dat v(outp) v(outn) v(refp) v(refn)
.endc
.end
