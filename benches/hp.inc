* Five preamplifiers on one microphone, one at each code and one with both gain pins open
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vlow lo 0 0
vhigh hi 0 {vdd}
ib0 vdd ib0 5u
ib1 vdd ib1 5u
ib2 vdd ib2 5u
ib3 vdd ib3 5u
ib4 vdd ib4 5u
it0 vdd it0 0.5u
it1 vdd it1 0.5u
it2 vdd it2 0.5u
it3 vdd it3 0.5u
it4 vdd it4 0.5u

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
rsp4 sp i4p 1k
rsn4 sn i4n 1k

* CODES 0 TO 3 ON G1 G0, 2 PF ADC LOAD
x0 i0p i0n o0p o0n lo lo ib0 it0 vdd 0 preamp
x1 i1p i1n o1p o1n hi lo ib1 it1 vdd 0 preamp
x2 i2p i2n o2p o2n lo hi ib2 it2 vdd 0 preamp
x3 i3p i3n o3p o3n hi hi ib3 it3 vdd 0 preamp
x4 i4p i4n o4p o4n open0 open1 ib4 it4 vdd 0 preamp
c0p o0p 0 2p
c0n o0n 0 2p
c1p o1p 0 2p
c1n o1n 0 2p
c2p o2p 0 2p
c2n o2n 0 2p
c3p o3p 0 2p
c3n o3n 0 2p
c4p o4p 0 2p
c4n o4n 0 2p
