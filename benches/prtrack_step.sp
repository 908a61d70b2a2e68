prtrack_step: replica-loop step response on the gate nodes at codes 0 and 3

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
itune vdd itune 0.5u
vg0 g0 0 0
vg0b g0b 0 {vdd}
vg1 g1 0 0
vg1b g1b 0 {vdd}

* 5 MV STEP ON OUTP, SUMP HELD AT VCM
vcm vcm 0 {0.366*vdd}
vout outp vcm pwl(0 0 20u 0 20.01u 5m)
xdut outp vcm vcm vcm g0 g0b g1 g1b itune vdd 0 prtrack

.control
save v(vdd) v(xdut.xp1.g) v(xdut.xp12.g)
op
let vs = v(vdd)
set vsup = "$&vs"
set worst = -100
set failed = 0

* code 3 settles about four times slower
foreach code 0 3
  set tstop = 100u
  set tfin = 90u
  if $code = 3
    alter vg0 dc = $vsup
    alter vg1 dc = $vsup
    alter vg0b dc = 0
    alter vg1b dc = 0
    set tstop = 300u
    set tfin = 280u
  end
  tran 5n $tstop 0 50n

* GATES BY LITERAL NAME
* The extracted netlist is flat, and sign-off renames a probe only where the deck spells it out.
  let gate1 = v(xdut.xp1.g)
  let gate12 = v(xdut.xp12.g)

* OVERSHOOT AGAINST THE SETTLED VALUE
  foreach pair 1 12
    let gbase = -1
    let gend = -1
    let gpeak = -1
    let gtrough = -1
    meas tran gbase find gate{$pair} at=19u
    meas tran gend avg gate{$pair} from=$tfin to=$tstop
    meas tran gpeak max gate{$pair} from=20u to=$tstop
    meas tran gtrough min gate{$pair} from=20u to=$tstop
    if gbase = -1 | gend = -1 | gpeak = -1 | gtrough = -1
      set failed = 1
    else
      let rise = gend - gbase
      let over = 100*(gpeak - gend)/rise
      let under = 100*(gbase - gtrough)/rise
      let os = max(over, under)
      if os > $worst
        set worst = "$&os"
      end
    end
  end
end

if $failed = 0
  echo "rep_overshoot_pct = $worst"
else
  echo "prtrack_step: a measurement failed, no figure printed"
end
.endc
.end
