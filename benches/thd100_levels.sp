thd100_levels: 100 Hz tone at 0 dB gain, output level set by out_vpp
.param freq=100
.include tone.inc

.control
* The tone is sized from this corner's own gain at 100 Hz.
ac lin 1 100 100
let inv_gain_new = 1 / mag(v(outp) - v(outn))
alterparam inv_gain = $&inv_gain_new
reset
save outp outn
tran 10u 60m 39.5m 10u
set wr_singlescale
set wr_vecnames
wrdata thd100_levels.dat v(outp) v(outn)
.endc
.end
