prtrack_legs: chain charge and gate overshoot when the tuning legs switch between codes 0 and 3

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
itune vdd itune 0.5u

* LEGS, CODE 0 TO 3 AT 5 US AND BACK AT 305 US
* The legs take only g0b and g1b, and g0 and g1 follow them.
vg0 g0 0 pwl(0 0 5u 0 5.005u {vdd} 305u {vdd} 305.005u 0)
vg1 g1 0 pwl(0 0 5u 0 5.005u {vdd} 305u {vdd} 305.005u 0)
vg0b g0b 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 305u 0 305.005u {vdd})
vg1b g1b 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 305u 0 305.005u {vdd})

* CHAINS HELD AT FULL SCALE
vcm vcm 0 {0.366*vdd}
voutp outp vcm 0.225
voutn outn vcm -0.225
vsump sump vcm 0
vsumn sumn vcm 0
xdut outp outn sump sumn g0 g0b g1 g1b itune vdd 0 prtrack

.control
save i(vsump) i(vsumn) v(xdut.xp1.g) v(xdut.xp12.g) v(xdut.xn1.g) v(xdut.xn12.g)
tran 5n 605u 0 0.5u

* GATES BY LITERAL NAME
* The extracted netlist is flat, and sign-off renames a probe only where the deck spells it out.
let gate1 = v(xdut.xp1.g)
let gate2 = v(xdut.xp12.g)
let gate3 = v(xdut.xn1.g)
let gate4 = v(xdut.xn12.g)
let side1 = i(vsump)
let side2 = i(vsumn)

set worstq = 0
set worstdiff = 0
set worstcm = 0
set worstg = 0
set failed = 0

* EXCESS CHARGE AGAINST AN INSTANT CHANGE
* The settled current is the mean of the last 20 us of each phase.
foreach phase 1 2
  if $phase = 1
    set tstart = 5u
    set tend = 305u
  else
    set tstart = 305u
    set tend = 605u
  end
  let span = $tend - $tstart
  let tail = $tend - 20u

  foreach side 1 2
    let qall = 1e30
    let ifinal = 1e30
    meas tran qall integ side{$side} from=$tstart to=$tend
    meas tran ifinal avg side{$side} from=tail to=$tend
    if qall = 1e30 | ifinal = 1e30
      set failed = 1
      let excess{$side} = 0
    else
      let excess{$side} = (qall - ifinal*span)*1e15
      let size = abs(excess{$side})
      if size > $worstq
        set worstq = "$&size"
      end
    end
  end

* Only the differential part reaches the output, because a common charge moves the summing
* nodes together. Both parts are printed beside the worst side.
  let diff = abs(excess1 - excess2)/2
  let common = abs(excess1 + excess2)/2
  if diff > $worstdiff
    set worstdiff = "$&diff"
  end
  if common > $worstcm
    set worstcm = "$&common"
  end

* GATE OVERSHOOT BEYOND THE SETTLED LEVEL
* The gates fall at a change to code 3 and rise at a change to code 0.
  foreach gate 1 2 3 4
    let gfinal = 1e30
    let gpeak = 1e30
    let gtrough = 1e30
    meas tran gfinal avg gate{$gate} from=tail to=$tend
    meas tran gpeak max gate{$gate} from=$tstart to=$tend
    meas tran gtrough min gate{$gate} from=$tstart to=$tend
    if gfinal = 1e30 | gpeak = 1e30 | gtrough = 1e30
      set failed = 1
    else
      if $phase = 1
        let over = (gfinal - gtrough)*1e3
      else
        let over = (gpeak - gfinal)*1e3
      end
      if over > $worstg
        set worstg = "$&over"
      end
    end
  end
end

if $failed = 0
  echo "excess_fc = $worstq"
  echo "excess_diff_fc = $worstdiff"
  echo "excess_cm_fc = $worstcm"
  echo "gate_overshoot_mv = $worstg"
else
  echo "prtrack_legs: a measurement failed, no figure printed"
end
.endc
.end
