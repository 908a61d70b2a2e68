gain: 1 kHz gain at every code, one instance a code
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vlow lo 0 0
vhigh hi 0 {vdd}
ib0 vdd ib0 5u
ib1 vdd ib1 5u
ib2 vdd ib2 5u
ib3 vdd ib3 5u
it0 vdd it0 0.5u
it1 vdd it1 0.5u
it2 vdd it2 0.5u
it3 vdd it3 0.5u

* MICROPHONE, 1 KOHM A LEG
vsp sp 0 dc {0.5*vdd} ac 0.5
vsn sn 0 dc {0.5*vdd} ac 0.5 180
rsp0 sp i0p 1k
rsn0 sn i0n 1k
rsp1 sp i1p 1k
rsn1 sn i1n 1k
rsp2 sp i2p 1k
rsn2 sn i2n 1k
rsp3 sp i3p 1k
rsn3 sn i3n 1k

* CODES 0 TO 3 ON G1 G0, 2 PF ADC LOAD
x0 i0p i0n o0p o0n lo lo ib0 it0 vdd 0 preamp
x1 i1p i1n o1p o1n hi lo ib1 it1 vdd 0 preamp
x2 i2p i2n o2p o2n lo hi ib2 it2 vdd 0 preamp
x3 i3p i3n o3p o3n hi hi ib3 it3 vdd 0 preamp
c0p o0p 0 2p
c0n o0n 0 2p
c1p o1p 0 2p
c1n o1n 0 2p
c2p o2p 0 2p
c2n o2n 0 2p
c3p o3p 0 2p
c3n o3n 0 2p

* OPERATING POINT GUESS
* The summing nodes hang on gigaohm chains, so the solver is started near the output CM.
.nodeset v(o0p)={0.366*vdd} v(o0n)={0.366*vdd} v(x0.sump)={0.366*vdd} v(x0.sumn)={0.366*vdd}
.nodeset v(o1p)={0.366*vdd} v(o1n)={0.366*vdd} v(x1.sump)={0.366*vdd} v(x1.sumn)={0.366*vdd}
.nodeset v(o2p)={0.366*vdd} v(o2n)={0.366*vdd} v(x2.sump)={0.366*vdd} v(x2.sumn)={0.366*vdd}
.nodeset v(o3p)={0.366*vdd} v(o3n)={0.366*vdd} v(x3.sump)={0.366*vdd} v(x3.sumn)={0.366*vdd}

.control
ac lin 1 1k 1k
let g0 = vdb(o0p, o0n)
let g3p5 = vdb(o1p, o1n)
let g6 = vdb(o2p, o2n)
let g15p6 = vdb(o3p, o3n)
echo "g0_db = $&g0"
echo "g3p5_db = $&g3p5"
echo "g6_db = $&g6"
echo "g15p6_db = $&g15p6"
.endc
.end
