model_chain: I-V of both chains at every code, driven differentially, and the unit capacitor

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
itune vdd itune 0.5u
vg0 g0 0 0
vg0b g0b 0 {vdd}
vg1 g1 0 0
vg1b g1b 0 {vdd}

* OUTPUTS SWEPT ABOUT THE COMMON MODE
* The summing nodes are held at the output common mode, as the chains hold them in the amplifier.
vcm vcm 0 {0.366*vdd}
vout outp vcm 0
eout outn vcm outp vcm -1
vsump sump vcm 0
vsumn sumn vcm 0
xdut outp outn sump sumn g0 g0b g1 g1b itune vdd 0 prtrack

* UNIT CAPACITOR
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=70.65u l=70.65u

.control
ac lin 1 1k 1k
let unit_cap = mag(i(vunit)) / (2*pi*1k)
echo "unit_cap = $&unit_cap"

save v(outp) v(outn) v(vcm) v(vdd) i(vsump) i(vsumn)
set wr_singlescale
set wr_vecnames

* CODES 0 TO 3
* The supply is read again in each sweep's own plot, where alter looks for it.
dc vout -0.3 0.3 0.005
wrdata model_chain_0.dat v(outp) v(outn) v(vcm) i(vsump) i(vsumn)
let supply = v(vdd)[0]
alter vg0 dc = $&supply
alter vg0b dc = 0
dc vout -0.3 0.3 0.005
wrdata model_chain_1.dat v(outp) v(outn) v(vcm) i(vsump) i(vsumn)
let supply = v(vdd)[0]
alter vg0 dc = 0
alter vg0b dc = $&supply
alter vg1 dc = $&supply
alter vg1b dc = 0
dc vout -0.3 0.3 0.005
wrdata model_chain_2.dat v(outp) v(outn) v(vcm) i(vsump) i(vsumn)
let supply = v(vdd)[0]
alter vg0 dc = $&supply
alter vg0b dc = 0
dc vout -0.3 0.3 0.005
wrdata model_chain_3.dat v(outp) v(outn) v(vcm) i(vsump) i(vsumn)
.endc
.end
