* stage 1 of the ring as an extraction writes it: fingers as devices of their own, drain and
* source swapped on some, a continuation line, parasitic capacitors, and stage 2's input on ring1

.subckt shoclk_vtoi vdd vss vctrl
X0 s1_n vctrl vss vss sg13_lv_nmos w=4u l=0.52u
.ends

.subckt shoclk_ring vdd vss pd pdb band1 band0 leg0 leg1 leg3 nsum psum clk_vco
X0 s1_p psum vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.52u pre_layout=0
X1 vdd psum s1_p vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.52u pre_layout=0
X2 s1_pm ring3 s1_p vdd sg13_lv_pmos w=4u l=0.13u
X3 ring1 ring3 s1_pm vdd sg13_lv_pmos w=4u l=0.13u
X4 s1_pm ring3 ring1 vdd sg13_lv_pmos w=4u l=0.13u
X5 vss ring1 s1_pm vdd sg13_lv_pmos w=2u l=0.13u
X6 ring1 ring3 s1_nm vss sg13_lv_nmos w=3u l=0.13u
X7 s1_n ring3 s1_nm vss
+ sg13_lv_nmos w=3u l=0.13u
X8 vdd ring1 s1_nm vss sg13_lv_nmos w=1.6u l=0.13u
X9 vss nsum s1_n vss sg13_lv_nmos w=4u l=0.52u
X10 s1_n nsum vss vss sg13_lv_nmos w=4u l=0.52u
X11 s1_n nsum vss vss sg13_lv_nmos w=4u l=0.52u
X12 ring1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
X13 s2_nm ring1 ring2 vss sg13_lv_nmos w=3u l=0.13u
X14 s2_pm ring1 ring2 vdd sg13_lv_pmos w=4u l=0.13u
C0 ring1 vss 12.5f
C1 s1_nm ring3 0.4f
.ends
