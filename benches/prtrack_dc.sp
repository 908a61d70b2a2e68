prtrack_dc: chain I-V, small-signal resistance and node margins at codes 0 and 3

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpin vdd vddp 0
itune vdd itune 0.5u
vg0 g0 0 0
vg0b g0b 0 {vdd}
vg1 g1 0 0
vg1b g1b 0 {vdd}
bt temp 0 v=temper

* OUTP SWEPT ABOUT VCM
vcm vcm 0 {0.366*vdd}
vout outp vcm 0
xdut outp vcm vcm vcm g0 g0b g1 g1b itune vddp 0 prtrack

.control
op
let vs = v(vdd)
let uu = 8.617333e-5*(v(temp)+273.15)
let ii = i(vpin)*1e6
set vsup = "$&vs"
set ut = "$&uu"
set iddu = "$&ii"
set terr = 0
set toddw = 0
set lowx = 10
set lowy = 10
set lowg = 10
set lows = 10
set worstleak = 0
set worstcomp = -100

foreach code 0 3
  if $code = 3
    alter vg0 dc = $vsup
    alter vg1 dc = $vsup
    alter vg0b dc = 0
    alter vg1b dc = 0
  end
  dc vout -0.225 0.225 0.005
  let vsup = $vsup
  let ut = $ut
  let nch = 24
  let terr = $terr
  let todd = $toddw
  let xmin = $lowx
  let ymin = $lowy
  let gmin = $lowg
  let smin = $lows
  let vv = v(outp) - v(vcm)
  let last = length(vv) - 1
  let mid = (length(vv) - 1)/2
  let ileak = -i(vout)[mid]
  let ich = -i(vout) - ileak
  let leakpa = abs(ileak)*1e12
  if leakpa > $worstleak
    set worstleak = "$&leakpa"
  end
  let res = (vv[mid+1] - vv[mid-1])/(ich[mid+1] - ich[mid-1])
  let rm = res/1e6
  set r$code = "$&rm"
  let iu = 2*nch*ut/res

* TANH LAW
  let ideal = iu*tanh(vv/(2*nch*ut))
  let comp = 100*(1 - (ich[last] - ich[0])/(vv[last] - vv[0])*res)
  if comp > $worstcomp
    set worstcomp = "$&comp"
  end
  let j = mid + 4
  while j <= last
    let eo = 100*abs((ich[j] - ich[last-j])/(ideal[j] - ideal[last-j]) - 1)
    if eo > todd
      let todd = eo
    end
    let j = j + 1
  end
  let j = 0
  while j <= last
    if abs(vv[j]) > 0.019
      let e = 100*abs(ich[j]/ideal[j] - 1)
      if e > terr
        let terr = e
      end
    end
    let j = j + 1
  end

* NODE MARGINS
  foreach side p n
    let k = 1
    while k <= nch
      set kk = "$&k"
      let nx = v(xdut.x{$side}{$kk}.x)
      let ny = v(xdut.x{$side}{$kk}.y)
      let ng = v(xdut.x{$side}{$kk}.g)
      let nz = v(xdut.x{$side}{$kk}.z)
      let xmin = min(xmin, vecmin(vsup - nx))
      let ymin = min(ymin, vecmin(ny))
      let gmin = min(gmin, vecmin(ng))
      let smin = min(smin, vecmin(nx - ny))
      let smin = min(smin, vecmin(nz - ny))
      let smin = min(smin, vecmin(nz - ng))
      let smin = min(smin, vecmin(vsup - nz))
      let smin = min(smin, vecmin(vsup - nx))
      let smin = min(smin, vecmin(ng))
      let smin = min(smin, vecmin(ny))
      let nn = v(xdut.x{$side}{$kk}.n)
      let smin = min(smin, vecmin(nn))
      let smin = min(smin, vecmin(nx - nn))
      let k = k + 1
    end
  end

* MIRRORS
  let smin = min(smin, vecmin(vsup - v(xdut.vbp)))
  let smin = min(smin, vecmin(v(xdut.nd)))
  let smin = min(smin, vecmin(v(xdut.ka)))
  let smin = min(smin, vecmin(v(xdut.la) - v(xdut.ka)))
  if $code = 0
    let smin = min(smin, vecmin(v(xdut.kb)))
    let smin = min(smin, vecmin(v(xdut.kc)))
    let smin = min(smin, vecmin(v(xdut.lb) - v(xdut.kb)))
    let smin = min(smin, vecmin(v(xdut.lc) - v(xdut.kc)))
  end
  let xm = 1000*xmin
  let ym = 1000*ymin
  let gm = 1000*gmin
  let sm = smin/ut
  set terr = "$&terr"
  set toddw = "$&todd"
  set lowx = "$&xmin"
  set lowy = "$&ymin"
  set lowg = "$&gmin"
  set lows = "$&smin"
  set xm = "$&xm"
  set ym = "$&ym"
  set gm = "$&gm"
  set sm = "$&sm"
end

echo "r_g0_mohm = $r0"
echo "r_g15p6_mohm = $r3"
echo "tanh_err_pct = $terr"
echo "tanh_odd_err_pct = $toddw"
echo "odd_compression_pct = $worstcomp"
echo "x_margin_mv = $xm"
echo "y_min_mv = $ym"
echo "g_min_mv = $gm"
echo "sat_margin_ut = $sm"
echo "idd_ua = $iddu"
echo "leak_pa = $worstleak"
.endc
.end
