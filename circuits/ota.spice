.subckt ota inp inm outp outn cmfb ibias vdd vss boostp boostn cascp cascn

* REFERENCE
xmrt ibias ibias vfref vss sg13_lv_nmos w=150u l=0.5u ng=15  ; holds vfref near 4.5 UT
xmrb vfref ibias vss vss sg13_lv_nmos w=15u l=4u ng=5  ; sink unit, 1 uA a finger

* PMOS BIAS
xmfpt vbpf ibias vfref2 vss sg13_lv_nmos w=60u l=0.5u ng=6  ; replica top, same density
xmfpb vfref2 ibias vss vss sg13_lv_nmos w=6u l=4u ng=2  ; 2 uA
xmpref vbpf vbpf vdd vdd sg13_lv_pmos w=16u l=2u ng=4  ; 0.5 uA a finger
xmfct vbpc ibias vfref3 vss sg13_lv_nmos w=30u l=0.5u ng=3  ; replica top, same density
xmfcb vfref3 ibias vss vss sg13_lv_nmos w=3u l=4u ng=1  ; 1 uA
xmpcd vbpc vbpc xpc vdd sg13_lv_pmos w=10u l=0.5u ng=1  ; cascode density
xmpcs xpc vbpc vdd vdd sg13_lv_pmos w=1u l=3u ng=1  ; sets top source VSD

* INPUT PAIR
xmtail tail vbpf vdd vdd sg13_lv_pmos w=284u l=2u ng=71  ; 36 uA, one finger trims the CM balance
xminp dpn inp tail tail sg13_lv_pmos w=400u l=0.75u ng=40  ; area balances flicker against gate tunneling
xminm dpp inm tail tail sg13_lv_pmos w=400u l=0.75u ng=40  ; area balances flicker against gate tunneling

* DRAIN LIFT
* The pair's drains are held near their gate voltage, because gate-drain
* tunneling noise lands on the summing nodes and falls with VGD.
xmkp foldn vss dpn dpn sg13_lv_pmos w=20u l=3u ng=2  ; VSG near the input CM
xmkm foldp vss dpp dpp sg13_lv_pmos w=20u l=3u ng=2  ; VSG near the input CM

* FOLDING SINKS
xmsfp foldp ibias vss vss sg13_lv_nmos w=36u l=4u ng=12  ; 12 uA fixed share
xmsfn foldn ibias vss vss sg13_lv_nmos w=36u l=4u ng=12  ; 12 uA fixed share
xmscp foldp cmfb vss vss sg13_lv_nmos w=33u l=4u ng=11  ; 11 uA under common-mode control
xmscn foldn cmfb vss vss sg13_lv_nmos w=33u l=4u ng=11  ; 11 uA under common-mode control

* OUTPUT BRANCHES
xmncp outp cascp foldp vss sg13_lv_nmos w=80u l=1u ng=8  ; low VGS for the booster headroom
xmncn outn cascn foldn vss sg13_lv_nmos w=80u l=1u ng=8  ; low VGS for the booster headroom
xmpcp outp vbpc srcp vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; 5 uA
xmpcn outn vbpc srcn vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; 5 uA
xmptp srcp vbpf vdd vdd sg13_lv_pmos w=80u l=4u ng=10  ; 5 uA, long for flicker
xmptn srcn vbpf vdd vdd sg13_lv_pmos w=80u l=4u ng=10  ; 5 uA, long for flicker

* CASCODE BOOSTERS
* Each booster's output and its cascode gate are separate ports, joined by the level above, so a
* testbench can open the booster loop on the drawn cell too.
xmbtp btp vbpf vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; 1 uA
xmbap boostp foldp btp btp sg13_lv_pmos w=16u l=4u ng=2  ; inverting input, area for flicker
xmbbp bdp vfref btp btp sg13_lv_pmos w=16u l=4u ng=2
xmblp bdp bdp vss vss sg13_lv_nmos w=8u l=8u ng=1  ; area for flicker
xmbmp boostp bdp vss vss sg13_lv_nmos w=8u l=8u ng=1
xccp vdd boostp vdd vdd sg13_lv_pmos w=4u l=3u  ; gate capacitor, lowers the booster crossing for phase margin
xmbtn btn vbpf vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; 1 uA
xmban boostn foldn btn btn sg13_lv_pmos w=16u l=4u ng=2  ; inverting input, area for flicker
xmbbn bdn vfref btn btn sg13_lv_pmos w=16u l=4u ng=2
xmbln bdn bdn vss vss sg13_lv_nmos w=8u l=8u ng=1  ; area for flicker
xmbmn boostn bdn vss vss sg13_lv_nmos w=8u l=8u ng=1
xccn vdd boostn vdd vdd sg13_lv_pmos w=4u l=3u  ; gate capacitor, lowers the booster crossing for phase margin

.ends ota
