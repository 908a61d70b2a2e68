* Break-before-make driver. hi follows in and lo its inverse, and each arm's NOR waits for the
* other arm's last stage, so a switch closes only after its partner has opened. The PMOS are
* 0.15 um long, which halves their off current at fast_hot.
.subckt nonoverlap in hi hi_n lo lo_n vdd vss

* INPUT
xinn in_n in vss vss sg13_lv_nmos w=0.5u l=0.13u
xinp in_n in vdd vdd sg13_lv_pmos w=1u l=0.15u

* HIGH ARM
* An RC line sets the delay, because long-channel stages tunnel tens of nA through their gates
* at fast_hot.
xhnora high in_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xhnorb high lo vss vss sg13_lv_nmos w=0.5u l=0.13u
xhnorc highm in_n vdd vdd sg13_lv_pmos w=2u l=0.15u
xhnord high lo highm vdd sg13_lv_pmos w=2u l=0.15u
xhr high highd vss rppd w=0.5u l=25u b=9 ps=1u   ; 135 kOhm, with xhc a gap of about 60 ns at typ
xhc highd vss cap_cmim w=20u l=20u   ; 0.6 pF
xhsn highs highd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhsp highs highd vdd vdd sg13_lv_pmos w=1u l=0.15u
xhbn highb highs vss vss sg13_lv_nmos w=0.5u l=0.13u
xhbp highb highs vdd vdd sg13_lv_pmos w=1u l=0.15u
xhdn hi_n highb vss vss sg13_lv_nmos w=1u l=0.13u
xhdp hi_n highb vdd vdd sg13_lv_pmos w=2u l=0.15u
xhon hi hi_n vss vss sg13_lv_nmos w=1u l=0.13u
xhop hi hi_n vdd vdd sg13_lv_pmos w=2u l=0.15u

* LOW ARM
xlnora low in vss vss sg13_lv_nmos w=0.5u l=0.13u
xlnorb low hi vss vss sg13_lv_nmos w=0.5u l=0.13u
xlnorc lowm in vdd vdd sg13_lv_pmos w=2u l=0.15u
xlnord low hi lowm vdd sg13_lv_pmos w=2u l=0.15u
xlr low lowd vss rppd w=0.5u l=25u b=9 ps=1u
xlc lowd vss cap_cmim w=20u l=20u
xlsn lows lowd vss vss sg13_lv_nmos w=0.5u l=0.13u
xlsp lows lowd vdd vdd sg13_lv_pmos w=1u l=0.15u
xlbn lowb lows vss vss sg13_lv_nmos w=0.5u l=0.13u
xlbp lowb lows vdd vdd sg13_lv_pmos w=1u l=0.15u
xldn lo_n lowb vss vss sg13_lv_nmos w=0.5u l=0.13u
xldp lo_n lowb vdd vdd sg13_lv_pmos w=1u l=0.15u
xlon lo lo_n vss vss sg13_lv_nmos w=1u l=0.13u
xlop lo lo_n vdd vdd sg13_lv_pmos w=2u l=0.15u

.ends nonoverlap

* Rising-edge delay for the cross bits. A falling in passes at once through the NOR.
.subckt risedelay in out vdd vss

* INPUT
xinn in_n in vss vss sg13_lv_nmos w=0.5u l=0.13u
xinp in_n in vdd vdd sg13_lv_pmos w=1u l=0.15u

* RAMP
xchg ramp in_n vdd vdd sg13_lv_pmos w=0.5u l=30u   ; about 0.5 uA, mid-supply 0.4 to 0.7 us after in rises
xclr ramp in_n vss vss sg13_lv_nmos w=0.5u l=0.13u   ; clears the ramp within a few ns
xcap ramp vss cap_cmim w=14u l=14u   ; 0.29 pF
xsn ramp_n ramp vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp ramp_n ramp vdd vdd sg13_lv_pmos w=1u l=0.15u   ; conducts for a few us while the ramp passes

* OUTPUT
xna out in_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb out ramp_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc outm in_n vdd vdd sg13_lv_pmos w=2u l=0.15u
xnd out ramp_n outm vdd sg13_lv_pmos w=2u l=0.15u

.ends risedelay

.subckt capbank outp outn sump sumn g0 g1 g0b g1b topb crossb topc crossc vdd vss

* GAIN DECODE
xpd0 g0 vdd vss vss sg13_lv_nmos w=0.15u l=150u   ; weak pull-down, about 0.1 uA
xpd1 g1 vdd vss vss sg13_lv_nmos w=0.15u l=150u
xinv0n g0b g0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv0p g0b g0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv1n g1b g1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1p g1b g1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwg0b g0b vss cparasitic c=20f
xwg1b g1b vss cparasitic c=20f

* SWITCH DRIVERS
* The gate lines run along the switch rows, away from the summing-node straps. Only the
* S_top gates are unavoidably next to a summing node. A rising cross bit acts 0.4 to 0.8 us
* late, so that a join on the same clock edge closes its S_top before the leave begins.
xdtopb topb stopb stopb_n sshortb sshortb_n vdd vss nonoverlap
xdelb crossb crossbd vdd vss risedelay
xdcrossb crossbd scrossb scrossb_n soutb soutb_n vdd vss nonoverlap
xdtopc topc stopc stopc_n sshortc sshortc_n vdd vss nonoverlap
xdelc crossc crosscd vdd vss risedelay
xdcrossc crosscd scrossc scrossc_n soutc soutc_n vdd vss nonoverlap
xwstopb stopb vss cparasitic c=30f   ; gate lines to both sides
xwsshortb sshortb vss cparasitic c=30f
xwscrossb scrossb vss cparasitic c=15f   ; one switch, between the sides
xwscrossbn scrossb_n vss cparasitic c=15f
xwsoutb soutb vss cparasitic c=30f
xwsoutbn soutb_n vss cparasitic c=30f
xwstopc stopc vss cparasitic c=30f
xwsshortc sshortc vss cparasitic c=30f
xwscrossc scrossc vss cparasitic c=15f
xwscrosscn scrossc_n vss cparasitic c=15f
xwsoutc soutc vss cparasitic c=30f
xwsoutcn soutc_n vss cparasitic c=30f

* OUTPUT SWITCH ENABLE
* The wide S_out of a group conducts only while the group is active (top high, cross low). Its
* NMOS gate tunnels a current into the output that grows steeply with the gate's overdrive, and
* at code 3 that current through the output's closed-loop impedance cost about 6 dB of THD at
* fast_hot. A parked group's bottom plates carry no signal current, so a small keeper holds
* them on the outputs.
xenbna enoutb_n soutb enbmid vss sg13_lv_nmos w=4u l=0.13u   ; NAND of sout and stop
xenbnb enbmid stopb vss vss sg13_lv_nmos w=4u l=0.13u
xenbpa enoutb_n soutb vdd vdd sg13_lv_pmos w=4u l=0.13u   ; drives the 2 x 160 um PMOS gates
xenbpb enoutb_n stopb vdd vdd sg13_lv_pmos w=4u l=0.13u
xenbin enoutb enoutb_n vss vss sg13_lv_nmos w=2u l=0.13u
xenbip enoutb enoutb_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xencna enoutc_n soutc encmid vss sg13_lv_nmos w=4u l=0.13u
xencnb encmid stopc vss vss sg13_lv_nmos w=4u l=0.13u
xencpa enoutc_n soutc vdd vdd sg13_lv_pmos w=4u l=0.13u
xencpb enoutc_n stopc vdd vdd sg13_lv_pmos w=4u l=0.13u
xencin enoutc enoutc_n vss vss sg13_lv_nmos w=2u l=0.13u
xencip enoutc enoutc_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xwenoutb enoutb vss cparasitic c=40f   ; along the wide S_out rows
xwenoutbn enoutb_n vss cparasitic c=40f
xwenoutc enoutc vss cparasitic c=50f
xwenoutcn enoutc_n vss cparasitic c=50f

* FEEDBACK GROUPS, OUTP SIDE
* S_top, S_short and the leak dummies are NMOS only, so no n-well junction or PMOS gate leaks
* onto a summing node. The transmission gates sit on the bottom plates, which swing with the
* output. Switches are drawn in fingers of at most 10 um, because the models' narrow-width
* behaviour makes a single wide finger far weaker than its width.
xcfap1 sump outp cap_cmim w=70.65u l=70.65u   ; unit Cu = 7.5 pF, group A wired without a switch
xcfap2 sump outp cap_cmim w=70.65u l=70.65u
xcfbp1 topbp botbp cap_cmim w=70.65u l=70.65u
xcfbp2 topbp botbp cap_cmim w=70.65u l=70.65u
xcfbp3 topbp botbp cap_cmim w=70.65u l=70.65u
xcfbp4 topbp botbp cap_cmim w=70.65u l=70.65u
xtopbp topbp stopb sump vss sg13_lv_nmos w=10u l=0.13u ng=1   ; S_top, 295 ohm at ss 0 C
xshortbp botbp sshortb topbp vss sg13_lv_nmos w=0.5u l=2u   ; S_short, parks within a few us
xkeepbpn botbp soutb outp vss sg13_lv_nmos w=1u l=0.13u   ; S_keep, holds a parked bottom plate
xkeepbpp botbp soutb_n outp outp sg13_lv_pmos w=2u l=0.13u
xoutbpn botbp enoutb outp vss sg13_lv_nmos w=40u l=0.13u ng=4   ; S_out, low half of the swing
xoutbpp botbp enoutb_n outp outp sg13_lv_pmos w=160u l=0.13u ng=16   ; well on the output, top half
xcfcp1 topcp botcp cap_cmim w=70.65u l=70.65u
xcfcp2 topcp botcp cap_cmim w=70.65u l=70.65u
xcfcp3 topcp botcp cap_cmim w=70.65u l=70.65u
xcfcp4 topcp botcp cap_cmim w=70.65u l=70.65u
xcfcp5 topcp botcp cap_cmim w=70.65u l=70.65u
xcfcp6 topcp botcp cap_cmim w=70.65u l=70.65u
xtopcp topcp stopc sump vss sg13_lv_nmos w=16u l=0.13u ng=2   ; S_top, 185 ohm at ss 0 C
xshortcp botcp sshortc topcp vss sg13_lv_nmos w=0.5u l=2u
xkeepcpn botcp soutc outp vss sg13_lv_nmos w=1u l=0.13u
xkeepcpp botcp soutc_n outp outp sg13_lv_pmos w=2u l=0.13u
xoutcpn botcp enoutc outp vss sg13_lv_nmos w=60u l=0.13u ng=6
xoutcpp botcp enoutc_n outp outp sg13_lv_pmos w=240u l=0.13u ng=24

* LEAK DUMMIES
* A parked S_top leaks from its top plate, which follows the output, only on the output's low
* half, so each side's leak is one-sided and distorts. Each summing node therefore also takes an
* off copy of the other side's S_top from the other top plate, and the sum of the two leaks is
* common to both summing nodes.
xleakbp topbn vss sump vss sg13_lv_nmos w=10u l=0.13u ng=1
xleakcp topcn vss sump vss sg13_lv_nmos w=16u l=0.13u ng=2

* Each top plate's strap runs over its own units, which shield it from the substrate, so its
* load is the run to S_top, S_short and the dummy across. With their junctions and overlaps
* (about 25 fF for B and 40 fF for C) a parked top plate stays under 80 fF to anything but its
* output. The wide S_out add their own junctions, which the models supply.
xwsp sump vss cparasitic c=60f   ; group A top plates and the straps to S_top
xwtbp topbp vss cparasitic c=25f
xwtcp topcp vss cparasitic c=30f
xwbap outp vss cparasitic c=120f   ; bottom plates, 60 fF a unit
xwbbp botbp vss cparasitic c=240f
xwbcp botcp vss cparasitic c=360f

* FEEDBACK GROUPS, OUTN SIDE
xcfan1 sumn outn cap_cmim w=70.65u l=70.65u
xcfan2 sumn outn cap_cmim w=70.65u l=70.65u
xcfbn1 topbn botbn cap_cmim w=70.65u l=70.65u
xcfbn2 topbn botbn cap_cmim w=70.65u l=70.65u
xcfbn3 topbn botbn cap_cmim w=70.65u l=70.65u
xcfbn4 topbn botbn cap_cmim w=70.65u l=70.65u
xtopbn topbn stopb sumn vss sg13_lv_nmos w=10u l=0.13u ng=1
xshortbn botbn sshortb topbn vss sg13_lv_nmos w=0.5u l=2u
xkeepbnn botbn soutb outn vss sg13_lv_nmos w=1u l=0.13u
xkeepbnp botbn soutb_n outn outn sg13_lv_pmos w=2u l=0.13u
xoutbnn botbn enoutb outn vss sg13_lv_nmos w=40u l=0.13u ng=4
xoutbnp botbn enoutb_n outn outn sg13_lv_pmos w=160u l=0.13u ng=16
xcfcn1 topcn botcn cap_cmim w=70.65u l=70.65u
xcfcn2 topcn botcn cap_cmim w=70.65u l=70.65u
xcfcn3 topcn botcn cap_cmim w=70.65u l=70.65u
xcfcn4 topcn botcn cap_cmim w=70.65u l=70.65u
xcfcn5 topcn botcn cap_cmim w=70.65u l=70.65u
xcfcn6 topcn botcn cap_cmim w=70.65u l=70.65u
xtopcn topcn stopc sumn vss sg13_lv_nmos w=16u l=0.13u ng=2
xshortcn botcn sshortc topcn vss sg13_lv_nmos w=0.5u l=2u
xkeepcnn botcn soutc outn vss sg13_lv_nmos w=1u l=0.13u
xkeepcnp botcn soutc_n outn outn sg13_lv_pmos w=2u l=0.13u
xoutcnn botcn enoutc outn vss sg13_lv_nmos w=60u l=0.13u ng=6
xoutcnp botcn enoutc_n outn outn sg13_lv_pmos w=240u l=0.13u ng=24
xleakbn topbp vss sumn vss sg13_lv_nmos w=10u l=0.13u ng=1
xleakcn topcp vss sumn vss sg13_lv_nmos w=16u l=0.13u ng=2
xwsn sumn vss cparasitic c=60f
xwtbn topbn vss cparasitic c=25f
xwtcn topcn vss cparasitic c=30f
xwban outn vss cparasitic c=120f
xwbbn botbn vss cparasitic c=240f
xwbcn botcn vss cparasitic c=360f

* CROSS SWITCHES
* The charge of a leaving group passes through these within about 100 ns, against half the
* group's capacitance.
xcrossbn botbp scrossb botbn vss sg13_lv_nmos w=4u l=0.13u ng=1
xcrossbp botbp scrossb_n botbn vdd sg13_lv_pmos w=8u l=0.13u ng=1
xcrosscn botcp scrossc botcn vss sg13_lv_nmos w=6u l=0.13u ng=1
xcrosscp botcp scrossc_n botcn vdd sg13_lv_pmos w=12u l=0.13u ng=2

.ends capbank
