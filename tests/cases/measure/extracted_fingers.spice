* fingers to merge, in Magic's form
.subckt cell a b c vdd vss
X0 a b vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.52u pre_layout=0
X1 vss b a vss sg13_lv_nmos ad=0.4p pd=2u as=0.7p ps=4.1u w=4u l=0.52u pre_layout=0
X2 a b vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1.04u pre_layout=0
X3 a c vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.52u pre_layout=0
X4 a b vss vss sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.52u pre_layout=0
X5 a b vss vdd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.52u pre_layout=0
X6 a b vss vss sg13_lv_nmos ad=1.2p pd=7u as=1.6p ps=9u w=8u l=0.52u ng=2 pre_layout=0
X7 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.52u pre_layout=0
X8 a b c vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=1.5u w=4u l=0.52u pre_layout=0
X9 c b a vss sg13_lv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=4u
+ l=0.52u pre_layout=0
Cw0 a vss 1.5e-16
Cw1 b a 2.5e-16
Cw2 c vdd 0.1f
.ends cell
