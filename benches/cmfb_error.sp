cmfb_error: sense-to-reference error of the CMFB at rest, amplifier at 0 dB
* The OTA is a schematic here, so this bench judges the CMFB's own layout.
.include ../circuits/ota.spice
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 5u

* OTA AND CMFB IN A 0 DB LOOP
* Cin = Cf = 12 Cu of 7.5 pF, and resistors in place of the chains at rest.
xcore inp inm outp outn ibias vdd 0 core
cfp outp inm 90p
cfn outn inp 90p
rfp outp inm 133meg
rfn outn inp 133meg
cinp inp 0 90p
cinm inm 0 90p
cadcp outp 0 2p
cadcn outn 0 2p

.control
op
let error = (v(xcore.xcmfb.sense) - v(xcore.xcmfb.refg))*1e3
echo "sense_error_mv = $&error"
.endc
.end
