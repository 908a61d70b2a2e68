capbank_ron: S_top plus S_out of each group over the output swing, and the summing-node currents
.include ../circuits/preamp.spice

* The summing nodes are held at the output common mode and the outputs are swept over a 0.9 Vpp
* differential swing about it. One group conducts at a time, so the current that a 1 MHz test
* signal on the outputs drives into a summing node is that of group A, a pure capacitor, plus
* that of the conducting group. A lone unit capacitor gives Cu at the corner.
.param vcm={0.366*vdd} swing=0 onb=1 onc=0

* SUPPLY AND STATE BITS
vdd vdd 0 {vdd}
vlow lo 0 0
vtopb topb 0 {onb*vdd}
vtopc topc 0 {onc*vdd}

* OUTPUTS AND SUMMING NODES
vop outp 0 dc {vcm+swing} ac 1
von outn 0 dc {vcm-swing} ac 1 180
vsp sump 0 {vcm}
vsn sumn 0 {vcm}
xdut outp outn sump sumn lo lo g0b g1b topb lo topc lo vdd 0 capbank

* UNIT CAPACITOR
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=70.65u l=70.65u

.control
set num_threads=1
let omega = 2*pi*1e6
let ron_b = 0
let ron_c = 0
set failed = 0

* ON-RESISTANCE OVER THE SWING
foreach group 1 2
  if $group = 1
    alterparam onb = 1
    alterparam onc = 0
  else
    alterparam onb = 0
    alterparam onc = 1
  end
  foreach step -0.225 -0.15 -0.075 0 0.075 0.15 0.225
    alterparam swing = $step
    reset
    ac lin 1 1meg 1meg
    let cu = mag(i(vunit)) / omega
    let ia = 2 * cu * omega
    let zp = 1 / (i(vsp) - j(ia))
    let zn = -1 / (i(vsn) + j(ia))
    let rp = real(zp)
    let rn = real(zn)
    echo "group $group (1 is B), outp $step V from the common mode: $&rp ohm on outp, $&rn ohm on outn"
    if rp le 0 | rn le 0
      set failed = 1
    end
    let worst = rp
    if rn gt rp
      let worst = rn
    end
    if $group = 1
      if worst gt ron_b
        let ron_b = worst
      end
    else
      if worst gt ron_c
        let ron_c = worst
      end
    end
  end
end

* SUMMING-NODE CURRENTS
* Positive is current that the cap bank drives into the summing node. Each operating point is a
* plot of its own, so the values are carried over as variables.
alterparam onb = 1
alterparam onc = 1
alterparam swing = 0
reset
op
let now = 1e12*i(vsp)
set on_p = "$&now"
let now = 1e12*i(vsn)
set on_n = "$&now"
alterparam onb = 0
alterparam onc = 0
alterparam swing = -0.225
reset
op
let now = 1e12*i(vsp)
set low_p = "$&now"
let now = 1e12*i(vsn)
set high_n = "$&now"
alterparam swing = 0.225
reset
op
let now = 1e12*i(vsp)
set high_p = "$&now"
let now = 1e12*i(vsn)
set low_n = "$&now"
echo "conducting B and C: $on_p pA into sump, $on_n pA into sumn"
echo "parked, outp low: $low_p pA into sump, $high_n pA into sumn"
echo "parked, outp high: $high_p pA into sump, $low_n pA into sumn"

let on_pa = abs($on_p)
if abs($on_n) gt on_pa
  let on_pa = abs($on_n)
end
let park_low_pa = abs($low_p)
if abs($low_n) gt park_low_pa
  let park_low_pa = abs($low_n)
end
let park_high_pa = abs($high_p)
if abs($high_n) gt park_high_pa
  let park_high_pa = abs($high_n)
end
let park_diff_pa = abs(($high_p - $low_n) - ($low_p - $high_n))

if $failed = 0
  echo "ron_b_ohm = $&ron_b"
  echo "ron_c_ohm = $&ron_c"
  echo "gate_current_pa = $&on_pa"
  echo "park_leak_low_pa = $&park_low_pa"
  echo "park_leak_high_pa = $&park_high_pa"
  echo "park_leak_diff_pa = $&park_diff_pa"
else
  echo "capbank_ron: a resistance came out zero or negative, no figure printed"
end
.endc
.end
