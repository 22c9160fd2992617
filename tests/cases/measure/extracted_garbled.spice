* a line cut short in Magic's form
.subckt cell a b vss
X0 a b vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.52u pre_layout=0
X1 a b vss vss sg13_lv_nmos ad=0.76p pd=
Cw0 a vss 1.5e-16
.ends cell
