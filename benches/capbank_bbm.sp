capbank_bbm: break-before-make gap of every switch driver pair through a leave and a join

* SUPPLY
vdd vdd 0 {vdd}
vlow lo 0 0
vcm cm 0 {0.366*vdd}
vsrc src 0 {0.5*vdd}

* STATE BITS, 3 NS EDGES
* Active, leave 1, leave 2, leave 3, join, 2 us apart, for both groups at once.
vtop top 0 pwl(0 {vdd} 3u {vdd} 3.003u 0 7u 0 7.003u {vdd})
vcross cross 0 pwl(0 0 1u 0 1.003u {vdd} 5u {vdd} 5.003u 0)

* LOADS
* The OTA's output on the ADC's 2 pF and its own, the summing nodes on the input capacitors
* and the chains.
xdut outp outn sump sumn lo lo g0b g1b top cross top cross vdd 0 capbank
rop outp cm 5k
ron outn cm 5k
cop outp 0 3p
con outn 0 3p
cinp sump src 90p
cinn sumn src 90p
rchp sump cm 1g
rchn sumn cm 1g

.nodeset v(sump)={0.366*vdd} v(sumn)={0.366*vdd}

.control
save v(vdd) v(xdut.stopb) v(xdut.sshortb) v(xdut.scrossb) v(xdut.scrossb_n) v(xdut.soutb) v(xdut.soutb_n)
+ v(xdut.stopc) v(xdut.sshortc) v(xdut.scrossc) v(xdut.scrossc_n) v(xdut.soutc) v(xdut.soutc_n)
tran 0.2n 9u 0 0.5n

* GATES BY LITERAL NAME
let half = v(vdd)/2
let stopb = v(xdut.stopb) - half
let sshortb = v(xdut.sshortb) - half
let scrossb = v(xdut.scrossb) - half
let scrossb_n = v(xdut.scrossb_n) - half
let soutb = v(xdut.soutb) - half
let soutb_n = v(xdut.soutb_n) - half
let stopc = v(xdut.stopc) - half
let sshortc = v(xdut.sshortc) - half
let scrossc = v(xdut.scrossc) - half
let scrossc_n = v(xdut.scrossc_n) - half
let soutc = v(xdut.soutc) - half
let soutc_n = v(xdut.soutc_n) - half

* CROSSINGS OF VDD/2
* A transmission gate is off once both halves have crossed and on as soon as either has.
set worst = 1e9
set failed = 0
foreach group b c
  let topoff = -1
  let shorton = -1
  let shortoff = -1
  let topon = -1
  let outoffn = -1
  let outoffp = -1
  let crossonn = -1
  let crossonp = -1
  let crossoffn = -1
  let crossoffp = -1
  let outonn = -1
  let outonp = -1
  meas tran outoffn when sout{$group}=0 fall=1 td=1u
  meas tran outoffp when sout{$group}_n=0 rise=1 td=1u
  meas tran crossonn when scross{$group}=0 rise=1 td=1u
  meas tran crossonp when scross{$group}_n=0 fall=1 td=1u
  meas tran topoff when stop{$group}=0 fall=1 td=3u
  meas tran shorton when sshort{$group}=0 rise=1 td=3u
  meas tran crossoffn when scross{$group}=0 fall=1 td=5u
  meas tran crossoffp when scross{$group}_n=0 rise=1 td=5u
  meas tran outonn when sout{$group}=0 rise=1 td=5u
  meas tran outonp when sout{$group}_n=0 fall=1 td=5u
  meas tran shortoff when sshort{$group}=0 fall=1 td=7u
  meas tran topon when stop{$group}=0 rise=1 td=7u
  if topoff = -1 | shorton = -1 | shortoff = -1 | topon = -1
    set failed = 1
  end
  if outoffn = -1 | outoffp = -1 | crossonn = -1 | crossonp = -1
    set failed = 1
  end
  if crossoffn = -1 | crossoffp = -1 | outonn = -1 | outonp = -1
    set failed = 1
  end

* GAPS, LEAVE 1 TO JOIN
  if $failed = 0
    let outoff = outoffn
    if outoffp > outoffn
      let outoff = outoffp
    end
    let crosson = crossonn
    if crossonp < crossonn
      let crosson = crossonp
    end
    let crossoff = crossoffn
    if crossoffp > crossoffn
      let crossoff = crossoffp
    end
    let outon = outonn
    if outonp < outonn
      let outon = outonp
    end
    let gaps = vector(4)
    let gaps[0] = 1e9*(crosson - outoff)
    let gaps[1] = 1e9*(shorton - topoff)
    let gaps[2] = 1e9*(outon - crossoff)
    let gaps[3] = 1e9*(topon - shortoff)
    let least = vecmin(gaps)
    echo "group $group: gaps $&gaps ns"
    if least < $worst
      set worst = "$&least"
    end
  end
end

if $failed = 0
  echo "gap_ns = $worst"
else
  echo "capbank_bbm: a measurement failed, no figure printed"
end
.endc
.end
