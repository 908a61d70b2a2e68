thd100: 100 Hz tone at 0 dB gain, tracking and baseline pseudo-resistor side by side
.include ../circuits/preamp.spice

.param vin_cm={0.5*vdd} amp_ip=0.2 amp_bl=0.2

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgain g 0 0
ibias_ip vdd ibias_ip 5u
itune_ip vdd itune_ip 0.5u
ibias_bl vdd ibias_bl 5u

* MICROPHONE, 1 KOHM A LEG
vsp_ip sp_ip 0 dc {vin_cm} ac 0.5 sin({vin_cm} {amp_ip} 100 0 0 0)
vsn_ip sn_ip 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} {amp_ip} 100 0 0 180)
rsp_ip sp_ip inp_ip 1k
rsn_ip sn_ip inn_ip 1k
vsp_bl sp_bl 0 dc {vin_cm} ac 0.5 sin({vin_cm} {amp_bl} 100 0 0 0)
vsn_bl sn_bl 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} {amp_bl} 100 0 0 180)
rsp_bl sp_bl inp_bl 1k
rsn_bl sn_bl inn_bl 1k

* DEVICES UNDER TEST, 2 PF ADC LOAD
xip inp_ip inn_ip outp outn g g ibias_ip itune_ip vdd 0 preamp
cop outp 0 2p
con outn 0 2p
xbl inp_bl inn_bl blp bln g g ibias_bl vdd 0 preamp_baseline
cbp blp 0 2p
cbn bln 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(xip.sump)={0.366*vdd} v(xip.sumn)={0.366*vdd}
.nodeset v(blp)={0.366*vdd} v(bln)={0.366*vdd} v(xbl.sump)={0.366*vdd} v(xbl.sumn)={0.366*vdd}

.control
* Each tone is sized for 0.8 Vpp differential at the output, from this corner's own 100 Hz gain.
ac lin 1 100 100
let amp_ip_new = 0.2 / mag(v(outp) - v(outn))
let amp_bl_new = 0.2 / mag(v(blp) - v(bln))
alterparam amp_ip = $&amp_ip_new
alterparam amp_bl = $&amp_bl_new
reset
save outp outn blp bln
tran 10u 60m 39.5m 10u
set wr_singlescale
set wr_vecnames
wrdata thd100.dat v(outp) v(outn) v(blp) v(bln)
.endc
.end
