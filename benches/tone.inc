* Tone of freq into the tracking preamplifier at code 0, out_vpp differential at the output once the
* including deck has set inv_gain to the inverse of the gain at freq
.include ../circuits/preamp.spice

.param vin_cm={0.5*vdd} out_vpp=0.8 inv_gain=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgain g 0 0
ibias vdd ibias 5u
itune vdd itune 0.5u

* MICROPHONE, 1 KOHM A LEG
vsp sp 0 dc {vin_cm} ac 0.5 sin({vin_cm} {0.25*out_vpp*inv_gain} {freq} 0 0 0)
vsn sn 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} {0.25*out_vpp*inv_gain} {freq} 0 0 180)
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST, 2 PF ADC LOAD
xdut inp inn outp outn g g ibias itune vdd 0 preamp
cop outp 0 2p
con outn 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xdut.sump)={0.366*vdd} v(xdut.sumn)={0.366*vdd}
