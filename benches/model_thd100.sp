model_thd100: the thd100 bench's tracking half, for the model to be held against
.param freq=100
.include tone.inc

.control
ac lin 1 100 100
let inv_gain_new = 1 / mag(v(outp) - v(outn))
alterparam inv_gain = $&inv_gain_new
reset
save outp outn
tran 20u 60m 39.5m 20u
set wr_singlescale
set wr_vecnames
wrdata model_thd100.dat v(outp) v(outn)
.endc
.end
