.subckt pr_baseline outp outn sump sumn vdd vss

* GATE BIAS
* Bent resistors, written with the PCell's stripe length, bend count and stripe space.
xrtop vdd bias vss rhigh w=0.5u l=79.58u b=19 ps=1u   ; 1620 um in all, 0.17 VDD gives 44 MOhm a side at typ
xrbot bias vss vss rhigh w=0.5u l=53.75u b=5 ps=1u   ; 330 um in all

* PAIRS
xp1 outp bias midp midp sg13_lv_pmos w=1u l=4u   ; one pair a side, bulk on the middle node
xp2 sump bias midp midp sg13_lv_pmos w=1u l=4u
xn1 outn bias midn midn sg13_lv_pmos w=1u l=4u
xn2 sumn bias midn midn sg13_lv_pmos w=1u l=4u

.ends pr_baseline
