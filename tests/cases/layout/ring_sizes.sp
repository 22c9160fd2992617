* a cell of another name first, whose devices are not read
.subckt other a b
xother a b a b sg13_lv_nmos w=9u l=9u ng=9
.ends

.subckt shoclk_ring vdd vss pd nsum
* reference
xnref nsum nsum vss vss sg13_lv_nmos w=224u l=0.52u ng=56
xoff nsum pd vss vss sg13_lv_nmos w=500n l=0.13u
xpref nsum nsum vdd vdd sg13_lv_pmos w=2e-6
+ l=1.3e-7 ng=2
.ends
