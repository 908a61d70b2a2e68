cm_rest: output common mode at rest, 15.6 dB gain
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgain g 0 {vdd}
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
op
let vcm = (v(outp) + v(outn))/2
let verr = (v(xdut.xamp.xcore.xcmfb.sense) - v(xdut.xamp.xcore.xcmfb.refg))*1e3
echo "vcm_out_v = $&vcm"
echo "sense_error_mv = $&verr"
.endc
.end
