R-C reader case
* Generates rc_tran.dat, rc_ac.dat, rc_ac_scales.dat and rc_noise.dat (run in this folder with ngspice -b rc_reader.sp).
* Each side is 1 kOhm into 15.9155 nF, a 10 kHz low-pass. The load draws 100 uA from vdd.

vinp inp 0 dc 0.45 ac 0.5 sin(0.45 0.25 1k)
vinn inn 0 dc 0.45 ac 0.5 180 sin(0.45 -0.25 1k)
vdd vdd 0 dc 1.2
rload vdd 0 12k
rp inp outp 1k
cp outp 0 15.9155n
rn inn outn 1k
cn outn 0 15.9155n

.control
set wr_singlescale
set wr_vecnames

tran 20u 5m
wrdata rc_tran.dat v(outp) v(outn) i(vdd)

ac dec 10 100 1meg
let g = mag(v(outp) - v(outn))
wrdata rc_ac.dat g mag(v(outp) - v(outn)) vdb(outp) v(outn)
unset wr_singlescale
wrdata rc_ac_scales.dat g vdb(outp)
set wr_singlescale

noise v(outp) vinp dec 10 10 100k
setplot noise1
wrdata rc_noise.dat inoise_spectrum onoise_spectrum
.endc

.end
