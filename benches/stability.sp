stability: differential step at 0 dB at rest and at the full-scale peak, and a common-mode step at every code
.include ../circuits/preamp.spice

* SUPPLY AND BIAS
* The CM instances step their own supply by 10 mV, so their VCM_REF (0.366 VDD) steps by about 3.7 mV.
vdd vdd 0 {vdd}
vddcm vddcm 0 pwl(0 {vdd} 5u {vdd} 5.01u {vdd+0.01})
vlow lo 0 0
vhigh hi 0 {vdd}
vhighcm hicm 0 pwl(0 {vdd} 5u {vdd} 5.01u {vdd+0.01})
ibd vdd ibd 5u
itd vdd itd 0.5u
ibp vdd ibp 5u
itp vdd itp 0.5u
ibr vdd ibr 5u
itr vdd itr 0.5u
ib0 vddcm ib0 5u
ib1 vddcm ib1 5u
ib2 vddcm ib2 5u
ib3 vddcm ib3 5u
it0 vddcm it0 0.5u
it1 vddcm it1 0.5u
it2 vddcm it2 0.5u
it3 vddcm it3 0.5u

* MICROPHONE, 1 KOHM A LEG, 10 MV DIFFERENTIAL STEP WITH 10 NS EDGES
vsp sp 0 pwl(0 {0.5*vdd} 5u {0.5*vdd} 5.01u {0.5*vdd+5m})
vsn sn 0 pwl(0 {0.5*vdd} 5u {0.5*vdd} 5.01u {0.5*vdd-5m})
vrest rest 0 {0.5*vdd}
rspd sp idp 1k
rsnd sn idn 1k
rsp0 rest i0p 1k
rsn0 rest i0n 1k
rsp1 rest i1p 1k
rsn1 rest i1n 1k
rsp2 rest i2p 1k
rsn2 rest i2n 1k
rsp3 rest i3p 1k
rsn3 rest i3n 1k

* FULL-SCALE PEAK, THE SAME STEP ON TOP
* The peak instance and its reference ramp to 0.45 V differential in 3 us and are within
* 1 mV of it by the step at 5 us, after which the 40 Hz high-pass lets both droop. Only the
* peak instance takes the step, so the difference of the two outputs is the step response at
* the peak, free of the droop.
vpp pp 0 pwl(0 {0.5*vdd} 3u {0.5*vdd+0.225} 5u {0.5*vdd+0.225} 5.01u {0.5*vdd+0.23})
vpn pn 0 pwl(0 {0.5*vdd} 3u {0.5*vdd-0.225} 5u {0.5*vdd-0.225} 5.01u {0.5*vdd-0.23})
vrp rp 0 pwl(0 {0.5*vdd} 3u {0.5*vdd+0.225})
vrn rn 0 pwl(0 {0.5*vdd} 3u {0.5*vdd-0.225})
rspp pp ipp 1k
rsnp pn ipn 1k
rspr rp irp 1k
rsnr rn irn 1k

* INSTANCES, 2 PF ADC LOAD
xd idp idn odp odn lo lo ibd itd vdd 0 preamp
xp ipp ipn opp opn lo lo ibp itp vdd 0 preamp
xr irp irn orp orn lo lo ibr itr vdd 0 preamp
x0 i0p i0n o0p o0n lo lo ib0 it0 vddcm 0 preamp
x1 i1p i1n o1p o1n hicm lo ib1 it1 vddcm 0 preamp
x2 i2p i2n o2p o2n lo hicm ib2 it2 vddcm 0 preamp
x3 i3p i3n o3p o3n hicm hicm ib3 it3 vddcm 0 preamp
cdp odp 0 2p
cdn odn 0 2p
cpp opp 0 2p
cpn opn 0 2p
crp orp 0 2p
crn orn 0 2p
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
.nodeset v(odp)={0.366*vdd} v(odn)={0.366*vdd} v(xd.sump)={0.366*vdd} v(xd.sumn)={0.366*vdd}
.nodeset v(opp)={0.366*vdd} v(opn)={0.366*vdd} v(xp.sump)={0.366*vdd} v(xp.sumn)={0.366*vdd}
.nodeset v(orp)={0.366*vdd} v(orn)={0.366*vdd} v(xr.sump)={0.366*vdd} v(xr.sumn)={0.366*vdd}
.nodeset v(o0p)={0.366*vdd} v(o0n)={0.366*vdd} v(x0.sump)={0.366*vdd} v(x0.sumn)={0.366*vdd}
.nodeset v(o1p)={0.366*vdd} v(o1n)={0.366*vdd} v(x1.sump)={0.366*vdd} v(x1.sumn)={0.366*vdd}
.nodeset v(o2p)={0.366*vdd} v(o2n)={0.366*vdd} v(x2.sump)={0.366*vdd} v(x2.sumn)={0.366*vdd}
.nodeset v(o3p)={0.366*vdd} v(o3n)={0.366*vdd} v(x3.sump)={0.366*vdd} v(x3.sumn)={0.366*vdd}

.control
save odp odn opp opn orp orn o0p o0n o1p o1n o2p o2n o3p o3n
tran 20n 35u 0 20n
let diff = v(odp) - v(odn)
let peak = v(opp) - v(opn) - v(orp) + v(orn)
let cm0 = (v(o0p) + v(o0n)) / 2
let cm1 = (v(o1p) + v(o1n)) / 2
let cm2 = (v(o2p) + v(o2n)) / 2
let cm3 = (v(o3p) + v(o3n)) / 2
set wr_singlescale
set wr_vecnames
wrdata stability.dat diff peak cm0 cm1 cm2 cm3
.endc
.end
