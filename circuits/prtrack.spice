.subckt prpair a b vbp vdd vss
xe1 a g m vss sg13_lv_nmos w=12u l=1u ng=1   ; weak inversion at 4.7 to 28 nA
xe2 b g m vss sg13_lv_nmos w=12u l=1u ng=1   ; matched to xe1

* MIDDLE-NODE COPY
* At nA the kit's current per width depends strongly on the finger width (a PMOS at L = 10 um
* passes 15 to 35 % less with 6 um fingers than with 0.5 um ones), so each mirror keeps one
* finger width. xnf, xsy and xsg stay at 0.45 um, because wider fingers raise the drain-voltage
* effect of xsy and with it the drift of R over the swing.
xf n m x x sg13_lv_pmos w=1.6u l=4u ng=1   ; narrow for VSD at sf 1.14 V 70 C, VDD - x bounds it at slow_cold
xf2 y y x x sg13_lv_pmos w=1.6u l=4u ng=1   ; matched to xf
xsx x vbp vdd vdd sg13_lv_pmos w=6u l=9u ng=1   ; 2 Iu in one 6 um finger
xnf n n vss vss sg13_lv_nmos w=0.9u l=150u ng=2   ; senses Iu in xf, long for VGS at fast_hot
xsy y n vss vss sg13_lv_nmos w=1.8u l=150u ng=4   ; 2 Iu, long for low DIBL

* REPLICA AND CASCODE
xd z g y vss sg13_lv_nmos w=9.5u l=1u ng=1   ; narrower than an element to offset its DIBL, width sets R
xc g y z vdd sg13_lv_pmos w=0.75u l=2u ng=1   ; small gate on y damps the replica loop, body on VDD halves the R drift
xsz z vbp vdd vdd sg13_lv_pmos w=6u l=12u ng=1   ; 3 Iu/2 by length against xsx
xsg g n vss vss sg13_lv_nmos w=0.9u l=300u ng=2   ; Iu/2 at twice the length of xnf, so xd carries Iu
.ends prpair

.subckt prtrack outp outn sump sumn g0 g0b g1 g1b itune vdd vss

* TUNING MIRROR
xn01 nd nd vss vss sg13_lv_nmos w=1u l=4u ng=1   ; ITUNE/6 a unit
xn02 nd nd vss vss sg13_lv_nmos w=1u l=4u ng=1
xn03 nd nd vss vss sg13_lv_nmos w=1u l=4u ng=1
xn04 nd nd vss vss sg13_lv_nmos w=1u l=4u ng=1
xn05 nd nd vss vss sg13_lv_nmos w=1u l=4u ng=1
xn06 nd nd vss vss sg13_lv_nmos w=1u l=4u ng=1
xkd itune itune nd vss sg13_lv_nmos w=12u l=1u ng=1   ; six cascode units, legs see the diode VDS
xla ka nd vss vss sg13_lv_nmos w=1u l=4u ng=1   ; group A
xlb1 kb nd vss vss sg13_lv_nmos w=1u l=4u ng=1   ; group B
xlb2 kb nd vss vss sg13_lv_nmos w=1u l=4u ng=1
xlc1 kc nd vss vss sg13_lv_nmos w=1u l=4u ng=1   ; group C
xlc2 kc nd vss vss sg13_lv_nmos w=1u l=4u ng=1
xlc3 kc nd vss vss sg13_lv_nmos w=1u l=4u ng=1
xka la itune ka vss sg13_lv_nmos w=2u l=1u ng=1   ; cascode, 2 um a leg
xkb lb itune kb vss sg13_lv_nmos w=4u l=1u ng=1
xkc lc itune kc vss sg13_lv_nmos w=6u l=1u ng=1

* LEG DECODE
* The leg switches take the cap bank's decoded g0b and g1b, never the raw pins, so a slow or
* floating pin can never give the capacitors and the legs different codes.
xi0n g0i g0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xi0p g0i g0b vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n g1i g1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p g1i g1b vdd vdd sg13_lv_pmos w=1u l=0.13u

* LEG SWITCHES
xta la vss vbp vdd sg13_lv_pmos w=1u l=0.5u ng=1   ; always on, matches the others
xtb lb g0i vbp vdd sg13_lv_pmos w=1u l=0.5u ng=1   ; PMOS off leakage is low at fast_hot
xtc lc g1i vbp vdd sg13_lv_pmos w=1u l=0.5u ng=1

* DISTRIBUTION
xp0 vbp vbp vdd vdd sg13_lv_pmos w=48u l=9.5u ng=8   ; 91/12 of the W/L of xsx

* CHAIN OUTP
xp1 outp cp1 vbp vdd vss prpair
xp2 cp1 cp2 vbp vdd vss prpair
xp3 cp2 cp3 vbp vdd vss prpair
xp4 cp3 cp4 vbp vdd vss prpair
xp5 cp4 cp5 vbp vdd vss prpair
xp6 cp5 cp6 vbp vdd vss prpair
xp7 cp6 cp7 vbp vdd vss prpair
xp8 cp7 cp8 vbp vdd vss prpair
xp9 cp8 cp9 vbp vdd vss prpair
xp10 cp9 cp10 vbp vdd vss prpair
xp11 cp10 cp11 vbp vdd vss prpair
xp12 cp11 cp12 vbp vdd vss prpair
xp13 cp12 cp13 vbp vdd vss prpair
xp14 cp13 cp14 vbp vdd vss prpair
xp15 cp14 cp15 vbp vdd vss prpair
xp16 cp15 cp16 vbp vdd vss prpair
xp17 cp16 cp17 vbp vdd vss prpair
xp18 cp17 cp18 vbp vdd vss prpair
xp19 cp18 cp19 vbp vdd vss prpair
xp20 cp19 cp20 vbp vdd vss prpair
xp21 cp20 cp21 vbp vdd vss prpair
xp22 cp21 cp22 vbp vdd vss prpair
xp23 cp22 cp23 vbp vdd vss prpair
xp24 cp23 sump vbp vdd vss prpair

* CHAIN OUTN
xn1 outn cn1 vbp vdd vss prpair
xn2 cn1 cn2 vbp vdd vss prpair
xn3 cn2 cn3 vbp vdd vss prpair
xn4 cn3 cn4 vbp vdd vss prpair
xn5 cn4 cn5 vbp vdd vss prpair
xn6 cn5 cn6 vbp vdd vss prpair
xn7 cn6 cn7 vbp vdd vss prpair
xn8 cn7 cn8 vbp vdd vss prpair
xn9 cn8 cn9 vbp vdd vss prpair
xn10 cn9 cn10 vbp vdd vss prpair
xn11 cn10 cn11 vbp vdd vss prpair
xn12 cn11 cn12 vbp vdd vss prpair
xn13 cn12 cn13 vbp vdd vss prpair
xn14 cn13 cn14 vbp vdd vss prpair
xn15 cn14 cn15 vbp vdd vss prpair
xn16 cn15 cn16 vbp vdd vss prpair
xn17 cn16 cn17 vbp vdd vss prpair
xn18 cn17 cn18 vbp vdd vss prpair
xn19 cn18 cn19 vbp vdd vss prpair
xn20 cn19 cn20 vbp vdd vss prpair
xn21 cn20 cn21 vbp vdd vss prpair
xn22 cn21 cn22 vbp vdd vss prpair
xn23 cn22 cn23 vbp vdd vss prpair
xn24 cn23 sumn vbp vdd vss prpair
.ends prtrack
