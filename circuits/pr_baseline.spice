.subckt pr_baseline outp outn sump sumn vdd vss

* GATE BIAS
xrtop vdd bias vss rhigh w=0.5u l=1620u   ; 0.17 VDD gives 44 MOhm a side at typ
xrbot bias vss vss rhigh w=0.5u l=330u
xwb bias vss cparasitic c=50f

* PAIRS
xp1 outp bias midp midp sg13_lv_pmos w=1u l=4u   ; one pair a side, bulk on the middle node
xp2 sump bias midp midp sg13_lv_pmos w=1u l=4u
xn1 outn bias midn midn sg13_lv_pmos w=1u l=4u
xn2 sumn bias midn midn sg13_lv_pmos w=1u l=4u
xwmp midp vss cparasitic c=5f
xwmn midn vss cparasitic c=5f

.ends pr_baseline
