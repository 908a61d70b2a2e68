direct_wait: code 0 to 3 at a positive peak of a full-scale 1 kHz tone, against the same instance held at code 3
.include ../circuits/preamp.spice

* The tone is full scale at code 3 (0.9 Vpp differential at 12/2). The pins change at the
* 41st positive peak, after 40 ms in which the summing nodes at code 0 settle.
.param vin_cm={0.5*vdd} out_vpp=0.9 change=40.25m held=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 5u
itune vdd itune 0.5u

* GAIN PINS, 10 NS EDGE
vcode code 0 pwl(0 {held*vdd} {change} {held*vdd} {change+1e-8} {vdd})

* MICROPHONE, 1 KOHM A LEG
vsp sp 0 dc {vin_cm} sin({vin_cm} {0.25*out_vpp/6} 1k 0 0 0)
vsn sn 0 dc {vin_cm} sin({vin_cm} {0.25*out_vpp/6} 1k 0 0 180)
rsp sp inp 1k
rsn sn inn 1k

* INSTANCE UNDER TEST, 2 PF ADC LOAD
xdut inp inn outp outn code code ibias itune vdd 0 preamp
cop outp 0 2p
con outn 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xdut.sump)={0.366*vdd} v(xdut.sumn)={0.366*vdd}

.control
* The reference is the same instance run again with its pins held at code 3, so that its
* mismatch is the same. A second instance has mismatch of its own, and 2 Hz between the two
* high-pass corners alone moves a full-scale 1 kHz tone by 0.9 mV, a whole LSB.
save outp outn
set wr_singlescale
set wr_vecnames

* CODE CHANGE
tran 10u 85m 0 10u
wrdata direct_wait.dat v(outp) v(outn)

* HELD AT CODE 3
alterparam held = 1
reset
tran 10u 85m 0 10u
wrdata direct_ref.dat v(outp) v(outn)
.endc
.end
