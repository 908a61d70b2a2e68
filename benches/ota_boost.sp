ota_boost: phase margin of both cascode booster loops in the amplifier at 0 dB

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vlow lo 0 0
ibias vdd ibias 5u

* AMPLIFIER AT CODE 0
* The feedback bank is the real cell. The input capacitors (12 Cu of 7.5 pF a side) and the
* microphone's 1 kOhm legs are lumped, and the chains are left out: at MHz they are open.
xota sumn sump outp outn cmfb ibias vdd 0 boostp boostn cascp cascn ota
xcmfb outp outn cmfb ibias vdd 0 cmfb
xbank outp outn sump sumn lo lo g0b g1b g0b 0 g1b 0 vdd 0 capbank
cinp sump srcn 90p
cinn sumn srcp 90p
rsrcp srcp mid 1k
rsrcn srcn mid 1k
vmid mid 0 {0.5*vdd}
rdcp outp sump 1g
rdcn outn sumn 1g
cop outp 0 2p
con outn 0 2p

* LOOP BREAKS
vbrkp cascp boostp dc 0 ac 0
ibrkp 0 cascp dc 0 ac 0
vbrkn cascn boostn dc 0 ac 0
ibrkn 0 cascn dc 0 ac 0

* OPERATING POINT GUESS
.nodeset v(outp)={0.366*vdd} v(outn)={0.366*vdd} v(sump)={0.366*vdd} v(sumn)={0.366*vdd}

.control
* Middlebrook's voltage and current injections at the cascode gate, combined as return ratio.
foreach side p n
  alter @vbrk{$side}[acmag] = 1
  ac dec 40 10k 1g
  let voltage = -v(boost{$side})/v(casc{$side})
  set first = $curplot
  alter @vbrk{$side}[acmag] = 0
  alter @ibrk{$side}[acmag] = 1
  ac dec 40 10k 1g
  alter @ibrk{$side}[acmag] = 0
  let current = i(vbrk{$side})/(1 - i(vbrk{$side}))
  let loop = ({$first}.voltage*current - 1)/({$first}.voltage + current + 2)
  let loopdb = db(loop)
  let loopphase = 180/pi*cph(loop)
  let crossing = -1
  meas ac crossing when loopdb=0 fall=1
  if crossing < 0
    echo "ota_boost: booster loop {$side} has no unity-gain crossing, no figure printed"
  else
    meas ac phase find loopphase at=crossing
    let margin = 180 + phase
    let megahertz = crossing/1e6
    echo "pm_deg = $&margin"
    echo "ugf_{$side}_mhz = $&megahertz"
  end
end
.endc
.end
