prtrack_dc: chain I-V and every pair's node voltages at codes 0 and 3

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpin vdd vddp 0
itune vdd itune 0.5u
vg0 g0 0 0
vg0b g0b 0 {vdd}
vg1 g1 0 0
vg1b g1b 0 {vdd}
btemp temp 0 v=temper

* OUTP SWEPT ABOUT VCM
vcm vcm 0 {0.366*vdd}
vout outp vcm 0
xdut outp vcm vcm vcm g0 g0b g1 g1b itune vddp 0 prtrack

.control
* NODES OF EVERY PAIR
foreach side p n
  let k = 1
  while k <= 24
    set kk = "$&k"
    save v(xdut.x{$side}{$kk}.x) v(xdut.x{$side}{$kk}.y) v(xdut.x{$side}{$kk}.g)
    save v(xdut.x{$side}{$kk}.z) v(xdut.x{$side}{$kk}.n)
    let k = k + 1
  end
end

* MIRRORS AND SWEEP
save v(xdut.vbp) v(xdut.nd) v(xdut.ka) v(xdut.la) v(xdut.kb) v(xdut.lb) v(xdut.kc) v(xdut.lc)
save v(outp) v(vcm) v(vdd) v(temp) i(vout) i(vpin)
set wr_singlescale
set wr_vecnames

dc vout -0.225 0.225 0.005
wrdata prtrack_dc_g0.dat all

let supply = v(vdd)[0]
alter vg0 dc = $&supply
alter vg1 dc = $&supply
alter vg0b dc = 0
alter vg1b dc = 0
dc vout -0.225 0.225 0.005
wrdata prtrack_dc_g15p6.dat all
.endc
.end
