capbank_bbm: break-before-make gaps of the cap-bank switch drivers at the switches' thresholds, and the delay of cross

* SUPPLY
vdd vdd 0 {vdd}
vlow lo 0 0
vcm cm 0 {0.366*vdd}
vsrc src 0 {0.5*vdd}

* STATE BITS
* Group B takes its three leave steps while C joins, then joins while C leaves, so every bit
* moves once each way and each group joins on the edge of the other's leave step 1. After each
* rising cross the bits hold for 2.5 us, after any other edge for 0.5 us. Edges are 3 ns long,
* through 2 kOhm like a logic cell.
vtopb topbs 0 pwl(0 {vdd} 3.5u {vdd} 3.503u 0 4.5u 0 4.503u {vdd})
vcrossb crossbs 0 pwl(0 0 1u 0 1.003u {vdd} 4u {vdd} 4.003u 0)
vtopc topcs 0 pwl(0 0 1u 0 1.003u {vdd} 7u {vdd} 7.003u 0)
vcrossc crosscs 0 pwl(0 0 4.5u 0 4.503u {vdd} 7.5u {vdd} 7.503u 0)
rtopb topbs topb 2k
rcrossb crossbs crossb 2k
rtopc topcs topc 2k
rcrossc crosscs crossc 2k

* LOADS
* The OTA's output on the ADC's 2 pF and its own, the summing nodes on the input capacitors
* and the chains.
xdut outp outn sump sumn lo lo g0b g1b topb crossb topc crossc vdd 0 capbank
rop outp cm 5k
ron outn cm 5k
cop outp 0 3p
con outn 0 3p
cinp sump src 90p
cinn sumn src 90p
rchp sump cm 1g
rchn sumn cm 1g

* THRESHOLD COPIES
* VT is the gate-source voltage at which a diode-connected copy carries 100 nA W/L, with its
* source at the output common mode, where every switch terminal sits, and its bulk as in the
* switch. The diode's drain bias lowers VT a little below a switch's, so conduction is judged
* to start early and end late.
xvtn vtn vtn cm 0 sg13_lv_nmos w=1u l=0.13u   ; S_top, S_out and S_cross
ivtn vdd vtn {100n/0.13}
xvts vts vts cm 0 sg13_lv_nmos w=0.5u l=2u   ; S_short
ivts vdd vts 25n
xvtp vtp vtp cm cm sg13_lv_pmos w=1u l=0.13u   ; S_out, well on its output
ivtp vtp 0 {100n/0.13}
xvtx vtx vtx cm vdd sg13_lv_pmos w=1u l=0.13u   ; S_cross, well on VDD
ivtx vtx 0 {100n/0.13}

.nodeset v(sump)={0.366*vdd} v(sumn)={0.366*vdd}

.control
save v(vdd) v(cm) v(vtn) v(vts) v(vtp) v(vtx) v(crossb) v(crossc)
+ v(sump) v(sumn) v(outp) v(outn)
+ v(xdut.topbp) v(xdut.topbn) v(xdut.botbp) v(xdut.botbn)
+ v(xdut.topcp) v(xdut.topcn) v(xdut.botcp) v(xdut.botcn)
+ v(xdut.stopb) v(xdut.sshortb) v(xdut.scrossb) v(xdut.scrossb_n) v(xdut.soutb) v(xdut.soutb_n)
+ v(xdut.stopc) v(xdut.sshortc) v(xdut.scrossc) v(xdut.scrossc_n) v(xdut.soutc) v(xdut.soutc_n)
+ v(xdut.enoutb) v(xdut.enoutb_n) v(xdut.enoutc) v(xdut.enoutc_n)
tran 1n 8u 0 2n
set failed = 0

* THRESHOLDS
let vtn = mean(v(vtn) - v(cm))
let vts = mean(v(vts) - v(cm))
let vtp = mean(v(cm) - v(vtp))
let vtx = mean(v(cm) - v(vtx))
echo "VT: NMOS $&vtn V, S_short $&vts V, S_out PMOS $&vtp V, S_cross PMOS $&vtx V"
let vtall = vector(4)
let vtall[0] = vtn
let vtall[1] = vts
let vtall[2] = vtp
let vtall[3] = vtx
if vecmin(vtall) < 0.1 | vecmax(vtall) > 0.9
  echo "capbank_bbm: a threshold copy is out of range"
  set failed = 1
end

* CONDUCTION
* Each switch is judged from its own terminals, positive while it conducts. An NMOS half
* conducts while its gate is above the lower channel terminal plus VT, a PMOS half while its
* gate is below the higher terminal less |VT|, and a transmission gate while either half does.
* S_out conducts while its keeper or its wide gate does.
foreach g b c
  foreach s p n
    let lower = (v(xdut.top{$g}{$s}) + v(sum{$s}) - abs(v(xdut.top{$g}{$s}) - v(sum{$s})))/2
    let ontop{$g}{$s} = v(xdut.stop{$g}) - lower - vtn
    let lower = (v(xdut.bot{$g}{$s}) + v(xdut.top{$g}{$s}) - abs(v(xdut.bot{$g}{$s}) - v(xdut.top{$g}{$s})))/2
    let onshort{$g}{$s} = v(xdut.sshort{$g}) - lower - vts
    let lower = (v(xdut.bot{$g}{$s}) + v(out{$s}) - abs(v(xdut.bot{$g}{$s}) - v(out{$s})))/2
    let upper = (v(xdut.bot{$g}{$s}) + v(out{$s}) + abs(v(xdut.bot{$g}{$s}) - v(out{$s})))/2
    let halfn = v(xdut.sout{$g}) - lower - vtn
    let halfp = upper - vtp - v(xdut.sout{$g}_n)
    let keep = (halfn + halfp + abs(halfn - halfp))/2
    let halfn = v(xdut.enout{$g}) - lower - vtn
    let halfp = upper - vtp - v(xdut.enout{$g}_n)
    let wide = (halfn + halfp + abs(halfn - halfp))/2
    let onout{$g}{$s} = (keep + wide + abs(keep - wide))/2
  end
  let lower = (v(xdut.bot{$g}p) + v(xdut.bot{$g}n) - abs(v(xdut.bot{$g}p) - v(xdut.bot{$g}n)))/2
  let upper = (v(xdut.bot{$g}p) + v(xdut.bot{$g}n) + abs(v(xdut.bot{$g}p) - v(xdut.bot{$g}n)))/2
  let halfn = v(xdut.scross{$g}) - lower - vtn
  let halfp = upper - vtx - v(xdut.scross{$g}_n)
  let oncross{$g} = (halfn + halfp + abs(halfn - halfp))/2
  let incross{$g} = v(cross{$g}) - v(vdd)/2
end

* OVERLAPS
* A pair that conducts together at any time must also show a negative gap below, or a switch
* has come back on after its partner started, which the gaps cannot see.
set overlap = 0
foreach g b c
  foreach s p n
    let both = (ontop{$g}{$s} + onshort{$g}{$s} - abs(ontop{$g}{$s} - onshort{$g}{$s}))/2
    if vecmax(both) > 0
      echo "S_top and S_short of group $g on side $s conduct together"
      set overlap = 1
    end
    let both = (onout{$g}{$s} + oncross{$g} - abs(onout{$g}{$s} - oncross{$g}))/2
    if vecmax(both) > 0
      echo "S_out of group $g on side $s and S_cross conduct together"
      set overlap = 1
    end
  end
end

* GAPS
* Edges of cross rising, top falling, cross falling and top rising, for B and then C. Stop is
* the moment a switch ends conducting, start the moment its partner begins.
let edges = vector(8)
let edges[0] = 1u
let edges[1] = 3.5u
let edges[2] = 4u
let edges[3] = 4.5u
let edges[4] = 4.5u
let edges[5] = 7u
let edges[6] = 7.5u
let edges[7] = 1u
let gaps = vector(16)
let delays = vector(2)
let outstops = vector(4)
let topstarts = vector(4)
let e = 0
let k = 0
let j = 0
foreach g b c
  let t1 = edges[e]
  let t2 = edges[e + 1]
  let t3 = edges[e + 2]
  let t4 = edges[e + 3]
  let crossin = -1
  let crossstart = -1
  let crossstop = -1
  meas tran crossin when incross{$g}=0 rise=1
  meas tran crossstart when oncross{$g}=0 rise=1 td=$&t1
  meas tran crossstop when oncross{$g}=0 fall=1 td=$&t3
  if crossin = -1 | crossstart = -1 | crossstop = -1
    set failed = 1
  end
  let delays[e/4] = 1e6*(crossstart - crossin)
  foreach s p n
    let outstop = -1
    let topstop = -1
    let shortstart = -1
    let outstart = -1
    let shortstop = -1
    let topstart = -1
    meas tran outstop when onout{$g}{$s}=0 fall=1 td=$&t1
    meas tran topstop when ontop{$g}{$s}=0 fall=1 td=$&t2
    meas tran shortstart when onshort{$g}{$s}=0 rise=1 td=$&t2
    meas tran outstart when onout{$g}{$s}=0 rise=1 td=$&t3
    meas tran shortstop when onshort{$g}{$s}=0 fall=1 td=$&t4
    meas tran topstart when ontop{$g}{$s}=0 rise=1 td=$&t4
    if outstop = -1 | topstop = -1 | shortstart = -1
      set failed = 1
    end
    if outstart = -1 | shortstop = -1 | topstart = -1
      set failed = 1
    end
    let gaps[k] = 1e9*(crossstart - outstop)
    let gaps[k + 1] = 1e9*(shortstart - topstop)
    let gaps[k + 2] = 1e9*(outstart - crossstop)
    let gaps[k + 3] = 1e9*(topstart - shortstop)
    let outstops[j] = outstop
    let topstarts[j] = topstart
    let k = k + 4
    let j = j + 1
  end
  let e = e + 4
end

* JOIN BEFORE LEAVE
* Both S_top of the joining group must conduct before either S_out of the leaving group stops.
let leads = vector(2)
let leads[0] = 1e9*(vecmin(outstops[0,1]) - vecmax(topstarts[2,3]))
let leads[1] = 1e9*(vecmin(outstops[2,3]) - vecmax(topstarts[0,1]))

if $overlap = 1
  if vecmin(gaps) > 0
    echo "capbank_bbm: a pair conducts together although every gap is positive"
    set failed = 1
  end
end

if $failed = 0
  echo "gaps of B then C, each side with cross rising, top falling, cross falling, top rising:"
  echo "$&gaps ns"
  echo "cross delays of B and C: $&delays us, joins before leaves: $&leads ns"
  let least = vecmin(gaps)
  let shortest = vecmin(delays)
  let longest = vecmax(delays)
  let lead = vecmin(leads)
  echo "gap_ns = $&least"
  echo "cross_delay_min_us = $&shortest"
  echo "cross_delay_max_us = $&longest"
  echo "cross_after_join_ns = $&lead"
else
  echo "capbank_bbm: a measurement failed, no figure printed"
end
.endc
.end
