ota_gain: open-loop differential gain of the ota at 1 kHz, with the CMFB on its outputs
* The CMFB is a schematic here, so this bench judges the ota's own layout.
.include ../circuits/cmfb.spice
.include ../circuits/preamp.spice

* OPEN LOOP
* The inputs follow the opposite outputs below 1 nHz only, through buffers that also take the gate leakage.
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xcore inp inm outp outn ibias vdd 0 core
rlpp outn fbp 1g
rlpm outp fbm 1g
clpp fbp 0 1
clpm fbm 0 1
ebufp bufp 0 fbp 0 1
ebufm bufm 0 fbm 0 1
vsigp inp bufp dc 0 ac 0.5
vsigm inm bufm dc 0 ac 0.5 180
clp outp 0 17.5p
cln outn 0 17.5p

.control
ac dec 10 100 10k
let ad = v(outp) - v(outn)
meas ac a0_1k_db find vdb(ad) at=1k
.endc
.end
