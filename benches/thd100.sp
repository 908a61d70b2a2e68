thd100: 100 Hz tone at 0 dB gain, tracking and baseline pseudo-resistor side by side
.param freq=100
.include tone.inc

.param amp_base=0.2

* BASELINE PSEUDO-RESISTOR
ibias_base vdd ibias_base 5u
vsp_base sp_base 0 dc {vin_cm} ac 0.5 sin({vin_cm} {amp_base} {freq} 0 0 0)
vsn_base sn_base 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} {amp_base} {freq} 0 0 180)
rsp_base sp_base inp_base 1k
rsn_base sn_base inn_base 1k
xbase inp_base inn_base basep basen g g ibias_base vdd 0 preamp_baseline
cbp basep 0 2p
cbn basen 0 2p
.nodeset v(basep)={0.366*vdd} v(basen)={0.366*vdd} v(xbase.sump)={0.366*vdd} v(xbase.sumn)={0.366*vdd}

.control
* Each tone is sized for 0.8 Vpp differential at the output, from this corner's own 100 Hz gain.
ac lin 1 100 100
let inv_gain_new = 1 / mag(v(outp) - v(outn))
let amp_base_new = 0.2 / mag(v(basep) - v(basen))
alterparam inv_gain = $&inv_gain_new
alterparam amp_base = $&amp_base_new
reset
save outp outn basep basen
tran 20u 60m 39.5m 20u
set wr_singlescale
set wr_vecnames
wrdata thd100.dat v(outp) v(outn) v(basep) v(basen)
.endc
.end
