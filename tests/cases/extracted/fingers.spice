* two cells with fingers to merge
.subckt pair a b g vdd vss
X0 a g tail vss sg13_lv_nmos ad=0.4p pd=3u as=0.2p ps=2u w=1u l=1u pre_layout=0
X1 tail g a vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=3u w=1u l=1u pre_layout=0
X2 a g tail vss sg13_lv_nmos ad=0.4p pd=3u as=0.2p ps=2u w=1u l=1u pre_layout=0
X3 b g tail vss sg13_lv_nmos ad=0.4p pd=3u as=0.2p ps=2u w=1u l=1u pre_layout=0
X4 a g tail vss sg13_lv_nmos ad=0.4p pd=3u as=0.2p ps=2u w=2u l=1u pre_layout=0
X5 vdd g a vdd sg13_lv_pmos
+ ad=0.4p pd=3u as=0.4p ps=3u w=1u l=1u pre_layout=0
X6 a vss cap_cmim l=10u w=10u
C1 a vss 1.5e-16
.ends pair
.subckt single y vss
X0 y y vss vss sg13_lv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=1u l=1u pre_layout=0
X1 y y vss vss sg13_lv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=1u l=1u pre_layout=0
.ends single
