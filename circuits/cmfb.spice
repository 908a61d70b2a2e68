.subckt cmfb outp outn cmfb ibias vdd vss

* SENSE
* Every resistor is bent, and written with the PCell's stripe length, bend count and stripe space.
xrsp1 outp rsp1 vss rhigh w=0.5u l=71.11u b=13 ps=1u  ; four bent segments of 1015 um, 12 MOhm a side
xrsp2 rsp1 rsp2 vss rhigh w=0.5u l=71.11u b=13 ps=1u
xrsp3 rsp2 rsp3 vss rhigh w=0.5u l=71.11u b=13 ps=1u
xrsp4 rsp3 sense vss rhigh w=0.5u l=71.11u b=13 ps=1u
xrsn1 outn rsn1 vss rhigh w=0.5u l=71.11u b=13 ps=1u
xrsn2 rsn1 rsn2 vss rhigh w=0.5u l=71.11u b=13 ps=1u
xrsn3 rsn2 rsn3 vss rhigh w=0.5u l=71.11u b=13 ps=1u
xrsn4 rsn3 sense vss rhigh w=0.5u l=71.11u b=13 ps=1u
xcbp sense outp cap_cmim w=44.7u l=44.7u  ; 3 pF, well above the sense node load
xcbn sense outn cap_cmim w=44.7u l=44.7u

* REFERENCE
xrtop vdd vref vss rhigh w=1u l=65.365u b=7 ps=1u  ; about 1 uA, 1 um wide because its mismatch moves the output CM directly
xrbot vref vss vss rhigh w=1u l=75.97u b=3 ps=1u  ; 0.366 VDD

* REFERENCE REPLICA
* The integrator's reference gate is fed through half of the sense network, so a
* step of VCM_REF reaches both of its inputs with the same capacitive division.
xrr1 vref rr1 vss rhigh w=0.5u l=71.11u b=13 ps=1u  ; one sense leg
xrr2 rr1 rr2 vss rhigh w=0.5u l=71.11u b=13 ps=1u
xrr3 rr2 rr3 vss rhigh w=0.5u l=71.11u b=13 ps=1u
xrr4 rr3 refg vss rhigh w=0.5u l=71.11u b=13 ps=1u
xcbr refg vref cap_cmim w=44.7u l=44.7u  ; one bypass capacitor

* TAIL BIAS
xmft pb ibias xf vss sg13_lv_nmos w=30u l=0.5u ng=3  ; replica of the ota reference
xmfb xf ibias vss vss sg13_lv_nmos w=3u l=4u ng=1  ; 1 uA
xmpd pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; same density as the ota bias
xmtail ctail pb vdd vdd sg13_lv_pmos w=64u l=2u ng=16  ; 8 uA

* ERROR AMPLIFIER
xrds ctail ss vss rhigh w=0.5u l=2.65u b=1 ps=1u  ; degeneration, sets loop gain
xrdr ctail sr vss rhigh w=0.5u l=2.65u b=1 ps=1u
xmsense dsense sense ss ctail sg13_lv_pmos w=80u l=0.25u ng=8  ; small gate load on the sense node
xmref cmfb target sr ctail sg13_lv_pmos w=80u l=0.25u ng=8  ; matches the sense device
xmdst dsense dsense xs vss sg13_lv_nmos w=120u l=0.5u ng=12  ; balances the pair
xmdsb xs dsense vss vss sg13_lv_nmos w=12u l=4u ng=4
xmdrt cmfb cmfb xr vss sg13_lv_nmos w=120u l=0.5u ng=12  ; sink drain voltage at vfref
xmdrb xr cmfb vss vss sg13_lv_nmos w=12u l=4u ng=4  ; 4 of 11 sink fingers

* INTEGRATOR
* The error pair's reference gate is integrated from sense - refg, so the DC error
* is this stage's offset and not the sink imbalance over the pair's low gain. VCM_REF
* reaches the pair only through the integrator, because an integrator in parallel
* with the pair would unwind the pair's error after every step and overshoot.
xmitail itail pb vdd vdd sg13_lv_pmos w=1u l=12u ng=1  ; about 25 nA, with xcint a time constant near 6 us
xmisense target sense itail itail sg13_lv_pmos w=6u l=6u ng=1  ; area for offset
xmiref idiode refg itail itail sg13_lv_pmos w=6u l=6u ng=1
xmidt idiode idiode ilow vss sg13_lv_nmos w=4u l=2u ng=1  ; cascode, holds iout near ilow
xmidb ilow ilow vss vss sg13_lv_nmos w=1u l=40u ng=1  ; long, keeps VDS above 4 UT at fast_hot
xmiot target idiode iout vss sg13_lv_nmos w=4u l=2u ng=1
xmiob iout ilow vss vss sg13_lv_nmos w=1u l=40u ng=1
xcint target vss cap_cmim w=44.7u l=44.7u  ; 3 pF, below 2 pF the CM step overshoots at code 0

.ends cmfb
