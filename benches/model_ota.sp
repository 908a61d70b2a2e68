model_ota: DC transfer and open-loop gain of the OTA with its CMFB, on the 0 dB load
.include ../circuits/preamp.spice

* 2 pF of ADC and the 0 dB feedback network, 90 pF in series with 90 pF
.param load=47p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 5u

* DEVICE UNDER TEST
xdut inp inm outp outn ibias vdd 0 core
cop outp 0 {load}
con outn 0 {load}

* INPUTS ABOUT THE OUTPUT COMMON MODE
* The inputs follow the outputs below 1 nHz only, so the DC sweep closes a unity loop
* around the OTA and the AC analysis sees it open.
bdiff diff 0 v = v(outp) - v(outn)
rdiff diff slow 1g
cdiff slow 0 1
bmid mid 0 v = (v(outp) + v(outn)) / 2
rmid mid centre 1g
cmid centre 0 1
vsweep sweep 0 dc 0 ac 1
binp inp 0 v = v(centre) + (v(sweep) - v(slow)) / 2
binm inm 0 v = v(centre) - (v(sweep) - v(slow)) / 2

* OPERATING POINT GUESS
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(centre)={0.366*vdd} v(mid)={0.366*vdd}

.control
set wr_singlescale
set wr_vecnames

* OPEN LOOP
ac dec 20 1 100meg
let gain = mag(v(outp) - v(outn))
meas ac a0 find gain at=1
meas ac a1k find gain at=1k
meas ac unity_hz when gain=1
let a0_db = 20*log10(a0)
let a1k_db = 20*log10(a1k)
echo "ota_a0_db = $&a0_db"
echo "ota_a1k_db = $&a1k_db"
echo "ota_unity_hz = $&unity_hz"

* DC TRANSFER
save v(inp) v(inm) v(outp) v(outn)
dc vsweep -0.5 0.5 0.01
let error = v(inp) - v(inm)
let out = v(outp) - v(outn)
wrdata model_ota.dat out error
.endc
.end
