.subckt capbank outp outn sump sumn g0 g1 g0b g1b vdd vss

* GAIN DECODE
xpd0 g0 vdd vss vss sg13_lv_nmos w=0.15u l=150u   ; weak pull-down, about 0.1 uA
xpd1 g1 vdd vss vss sg13_lv_nmos w=0.15u l=150u
xinv0n g0b g0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv0p g0b g0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv1n g1b g1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1p g1b g1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwg0b g0b vss cparasitic c=20f
xwg1b g1b vss cparasitic c=20f

* FEEDBACK GROUPS, OUTP SIDE
* Switches are NMOS only. A PMOS half would put its n-well junction and gate leakage
* on the summing node, whose shot noise dominated the input noise at fast_hot.
xcfap1 topap outp cap_cmim w=70.65u l=70.65u   ; unit Cu = 7.5 pF, top plate on the switch
xcfap2 topap outp cap_cmim w=70.65u l=70.65u
xsapn topap vdd sump vss sg13_lv_nmos w=3.33u l=0.13u   ; A always closed, for equal parasitics
xwtap topap vss cparasitic c=30f   ; top plates, 15 fF a unit
xcfbp1 topbp outp cap_cmim w=70.65u l=70.65u
xcfbp2 topbp outp cap_cmim w=70.65u l=70.65u
xcfbp3 topbp outp cap_cmim w=70.65u l=70.65u
xcfbp4 topbp outp cap_cmim w=70.65u l=70.65u
xsbpn topbp g0b sump vss sg13_lv_nmos w=6.67u l=0.13u
xkbp topbp g0 outp vss sg13_lv_nmos w=0.15u l=10u   ; parks the open group on its output, long for low leakage
xwtbp topbp vss cparasitic c=60f
xcfcp1 topcp outp cap_cmim w=70.65u l=70.65u
xcfcp2 topcp outp cap_cmim w=70.65u l=70.65u
xcfcp3 topcp outp cap_cmim w=70.65u l=70.65u
xcfcp4 topcp outp cap_cmim w=70.65u l=70.65u
xcfcp5 topcp outp cap_cmim w=70.65u l=70.65u
xcfcp6 topcp outp cap_cmim w=70.65u l=70.65u
xscpn topcp g1b sump vss sg13_lv_nmos w=10u l=0.13u   ; 346 ohm at ss 0 C, width follows the group
xkcp topcp g1 outp vss sg13_lv_nmos w=0.15u l=10u
xwtcp topcp vss cparasitic c=90f
xwbp outp vss cparasitic c=720f   ; bottom plates, 60 fF a unit
xwsp sump vss cparasitic c=30f

* FEEDBACK GROUPS, OUTN SIDE
xcfan1 topan outn cap_cmim w=70.65u l=70.65u
xcfan2 topan outn cap_cmim w=70.65u l=70.65u
xsann topan vdd sumn vss sg13_lv_nmos w=3.33u l=0.13u
xwtan topan vss cparasitic c=30f
xcfbn1 topbn outn cap_cmim w=70.65u l=70.65u
xcfbn2 topbn outn cap_cmim w=70.65u l=70.65u
xcfbn3 topbn outn cap_cmim w=70.65u l=70.65u
xcfbn4 topbn outn cap_cmim w=70.65u l=70.65u
xsbnn topbn g0b sumn vss sg13_lv_nmos w=6.67u l=0.13u
xkbn topbn g0 outn vss sg13_lv_nmos w=0.15u l=10u
xwtbn topbn vss cparasitic c=60f
xcfcn1 topcn outn cap_cmim w=70.65u l=70.65u
xcfcn2 topcn outn cap_cmim w=70.65u l=70.65u
xcfcn3 topcn outn cap_cmim w=70.65u l=70.65u
xcfcn4 topcn outn cap_cmim w=70.65u l=70.65u
xcfcn5 topcn outn cap_cmim w=70.65u l=70.65u
xcfcn6 topcn outn cap_cmim w=70.65u l=70.65u
xscnn topcn g1b sumn vss sg13_lv_nmos w=10u l=0.13u
xkcn topcn g1 outn vss sg13_lv_nmos w=0.15u l=10u
xwtcn topcn vss cparasitic c=90f
xwbn outn vss cparasitic c=720f   ; bottom plates, 60 fF a unit
xwsn sumn vss cparasitic c=30f

.ends capbank
