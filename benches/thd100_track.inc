* 100 Hz tone into the tracking preamplifier at 0 dB gain; the including deck sizes amp_track
.include ../circuits/preamp.spice

.param vin_cm={0.5*vdd} amp_track=0.2

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgain g 0 0
ibias_track vdd ibias_track 5u
itune_track vdd itune_track 0.5u

* MICROPHONE, 1 KOHM A LEG
vsp_track sp_track 0 dc {vin_cm} ac 0.5 sin({vin_cm} {amp_track} 100 0 0 0)
vsn_track sn_track 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} {amp_track} 100 0 0 180)
rsp_track sp_track inp_track 1k
rsn_track sn_track inn_track 1k

* DEVICE UNDER TEST, 2 PF ADC LOAD
xtrack inp_track inn_track outp outn g g ibias_track itune_track vdd 0 preamp
cop outp 0 2p
con outn 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xtrack.sump)={0.366*vdd} v(xtrack.sumn)={0.366*vdd}
