pr_baseline_r: small-signal resistance of the baseline pseudo-resistor, one side

* SUPPLY
vdd vdd 0 {vdd}

* OUTP SWEPT ABOUT VCM, THE OTHER SIDE AT REST
vcm vcm 0 {0.366*vdd}
vout outp vcm 0
xdut outp vcm vcm vcm vdd 0 pr_baseline

.control
dc vout -5m 5m 1m
let slope = deriv(-i(vout))
let middle = length(slope)/2
let mohm = 1e-6/slope[middle]
echo "r_mohm = $&mohm"
.endc
.end
