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
* Written out in full, because sign-off renames a probe for the flat extracted netlist only
* where the deck spells it out.
save v(xdut.xp1.x) v(xdut.xp1.y) v(xdut.xp1.g) v(xdut.xp1.z) v(xdut.xp1.n)
save v(xdut.xp2.x) v(xdut.xp2.y) v(xdut.xp2.g) v(xdut.xp2.z) v(xdut.xp2.n)
save v(xdut.xp3.x) v(xdut.xp3.y) v(xdut.xp3.g) v(xdut.xp3.z) v(xdut.xp3.n)
save v(xdut.xp4.x) v(xdut.xp4.y) v(xdut.xp4.g) v(xdut.xp4.z) v(xdut.xp4.n)
save v(xdut.xp5.x) v(xdut.xp5.y) v(xdut.xp5.g) v(xdut.xp5.z) v(xdut.xp5.n)
save v(xdut.xp6.x) v(xdut.xp6.y) v(xdut.xp6.g) v(xdut.xp6.z) v(xdut.xp6.n)
save v(xdut.xp7.x) v(xdut.xp7.y) v(xdut.xp7.g) v(xdut.xp7.z) v(xdut.xp7.n)
save v(xdut.xp8.x) v(xdut.xp8.y) v(xdut.xp8.g) v(xdut.xp8.z) v(xdut.xp8.n)
save v(xdut.xp9.x) v(xdut.xp9.y) v(xdut.xp9.g) v(xdut.xp9.z) v(xdut.xp9.n)
save v(xdut.xp10.x) v(xdut.xp10.y) v(xdut.xp10.g) v(xdut.xp10.z) v(xdut.xp10.n)
save v(xdut.xp11.x) v(xdut.xp11.y) v(xdut.xp11.g) v(xdut.xp11.z) v(xdut.xp11.n)
save v(xdut.xp12.x) v(xdut.xp12.y) v(xdut.xp12.g) v(xdut.xp12.z) v(xdut.xp12.n)
save v(xdut.xp13.x) v(xdut.xp13.y) v(xdut.xp13.g) v(xdut.xp13.z) v(xdut.xp13.n)
save v(xdut.xp14.x) v(xdut.xp14.y) v(xdut.xp14.g) v(xdut.xp14.z) v(xdut.xp14.n)
save v(xdut.xp15.x) v(xdut.xp15.y) v(xdut.xp15.g) v(xdut.xp15.z) v(xdut.xp15.n)
save v(xdut.xp16.x) v(xdut.xp16.y) v(xdut.xp16.g) v(xdut.xp16.z) v(xdut.xp16.n)
save v(xdut.xp17.x) v(xdut.xp17.y) v(xdut.xp17.g) v(xdut.xp17.z) v(xdut.xp17.n)
save v(xdut.xp18.x) v(xdut.xp18.y) v(xdut.xp18.g) v(xdut.xp18.z) v(xdut.xp18.n)
save v(xdut.xp19.x) v(xdut.xp19.y) v(xdut.xp19.g) v(xdut.xp19.z) v(xdut.xp19.n)
save v(xdut.xp20.x) v(xdut.xp20.y) v(xdut.xp20.g) v(xdut.xp20.z) v(xdut.xp20.n)
save v(xdut.xp21.x) v(xdut.xp21.y) v(xdut.xp21.g) v(xdut.xp21.z) v(xdut.xp21.n)
save v(xdut.xp22.x) v(xdut.xp22.y) v(xdut.xp22.g) v(xdut.xp22.z) v(xdut.xp22.n)
save v(xdut.xp23.x) v(xdut.xp23.y) v(xdut.xp23.g) v(xdut.xp23.z) v(xdut.xp23.n)
save v(xdut.xp24.x) v(xdut.xp24.y) v(xdut.xp24.g) v(xdut.xp24.z) v(xdut.xp24.n)
save v(xdut.xn1.x) v(xdut.xn1.y) v(xdut.xn1.g) v(xdut.xn1.z) v(xdut.xn1.n)
save v(xdut.xn2.x) v(xdut.xn2.y) v(xdut.xn2.g) v(xdut.xn2.z) v(xdut.xn2.n)
save v(xdut.xn3.x) v(xdut.xn3.y) v(xdut.xn3.g) v(xdut.xn3.z) v(xdut.xn3.n)
save v(xdut.xn4.x) v(xdut.xn4.y) v(xdut.xn4.g) v(xdut.xn4.z) v(xdut.xn4.n)
save v(xdut.xn5.x) v(xdut.xn5.y) v(xdut.xn5.g) v(xdut.xn5.z) v(xdut.xn5.n)
save v(xdut.xn6.x) v(xdut.xn6.y) v(xdut.xn6.g) v(xdut.xn6.z) v(xdut.xn6.n)
save v(xdut.xn7.x) v(xdut.xn7.y) v(xdut.xn7.g) v(xdut.xn7.z) v(xdut.xn7.n)
save v(xdut.xn8.x) v(xdut.xn8.y) v(xdut.xn8.g) v(xdut.xn8.z) v(xdut.xn8.n)
save v(xdut.xn9.x) v(xdut.xn9.y) v(xdut.xn9.g) v(xdut.xn9.z) v(xdut.xn9.n)
save v(xdut.xn10.x) v(xdut.xn10.y) v(xdut.xn10.g) v(xdut.xn10.z) v(xdut.xn10.n)
save v(xdut.xn11.x) v(xdut.xn11.y) v(xdut.xn11.g) v(xdut.xn11.z) v(xdut.xn11.n)
save v(xdut.xn12.x) v(xdut.xn12.y) v(xdut.xn12.g) v(xdut.xn12.z) v(xdut.xn12.n)
save v(xdut.xn13.x) v(xdut.xn13.y) v(xdut.xn13.g) v(xdut.xn13.z) v(xdut.xn13.n)
save v(xdut.xn14.x) v(xdut.xn14.y) v(xdut.xn14.g) v(xdut.xn14.z) v(xdut.xn14.n)
save v(xdut.xn15.x) v(xdut.xn15.y) v(xdut.xn15.g) v(xdut.xn15.z) v(xdut.xn15.n)
save v(xdut.xn16.x) v(xdut.xn16.y) v(xdut.xn16.g) v(xdut.xn16.z) v(xdut.xn16.n)
save v(xdut.xn17.x) v(xdut.xn17.y) v(xdut.xn17.g) v(xdut.xn17.z) v(xdut.xn17.n)
save v(xdut.xn18.x) v(xdut.xn18.y) v(xdut.xn18.g) v(xdut.xn18.z) v(xdut.xn18.n)
save v(xdut.xn19.x) v(xdut.xn19.y) v(xdut.xn19.g) v(xdut.xn19.z) v(xdut.xn19.n)
save v(xdut.xn20.x) v(xdut.xn20.y) v(xdut.xn20.g) v(xdut.xn20.z) v(xdut.xn20.n)
save v(xdut.xn21.x) v(xdut.xn21.y) v(xdut.xn21.g) v(xdut.xn21.z) v(xdut.xn21.n)
save v(xdut.xn22.x) v(xdut.xn22.y) v(xdut.xn22.g) v(xdut.xn22.z) v(xdut.xn22.n)
save v(xdut.xn23.x) v(xdut.xn23.y) v(xdut.xn23.g) v(xdut.xn23.z) v(xdut.xn23.n)
save v(xdut.xn24.x) v(xdut.xn24.y) v(xdut.xn24.g) v(xdut.xn24.z) v(xdut.xn24.n)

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
