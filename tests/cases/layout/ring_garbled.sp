.subckt shoclk_ring vdd vss nsum
xnref nsum nsum vss vss sg13_lv_nmos w=224u l=0.52u ng=56
xs1_ns s1_n nsum vss vss sg13_lv_nmos w=56uu l=0.52u ng=14
.ends
