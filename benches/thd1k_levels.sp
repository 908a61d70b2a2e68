thd1k_levels: 1 kHz tone at 0 dB gain, output level set by out_vpp
.param freq=1k
.include tone.inc

.control
* The tone is sized from this corner's own gain at 1 kHz.
ac lin 1 1k 1k
let inv_gain_new = 1 / mag(v(outp) - v(outn))
alterparam inv_gain = $&inv_gain_new
reset
save outp outn
tran 2.5u 22m 19.8m 2.5u
set wr_singlescale
set wr_vecnames
wrdata thd1k_levels.dat v(outp) v(outn)
.endc
.end
