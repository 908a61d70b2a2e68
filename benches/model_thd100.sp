model_thd100: the thd100 bench's tracking half, for the model to be held against
.include thd100_track.inc

.control
ac lin 1 100 100
let amp_track_new = 0.2 / mag(v(outp) - v(outn))
alterparam amp_track = $&amp_track_new
reset
save outp outn
tran 10u 60m 39.5m 10u
set wr_singlescale
set wr_vecnames
wrdata model_thd100.dat v(outp) v(outn)
.endc
.end
