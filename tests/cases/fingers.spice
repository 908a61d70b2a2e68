* pair, extracted by Magic
.subckt pair a b g m vss
X0 a g m vss sg13_lv_nmos ad=2p pd=11u as=1p ps=5u w=5u l=1u pre_layout=0
X1 m g a vss sg13_lv_nmos ad=3p pd=13u as=4p ps=17u w=5u l=1u pre_layout=0
X2 b g m vss sg13_lv_nmos ad=2p pd=11u as=1p ps=5u w=5u l=1u pre_layout=0
X3 b g m vss sg13_lv_nmos ad=2p pd=11u as=1p ps=5u w=5u l=2u pre_layout=0
X4 vss vss vss vss rhigh l=10u w=0.5u
Cw0 a b 1.5e-15
Rfloat0 net_0_0 0 1e15
.ends pair
