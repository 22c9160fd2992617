.subckt shoclk_ring vdd vss pd pdb nsum psum clk_vco

* nmos starving reference
* each stage's starving devices carry nsum's current, at an overdrive low enough to stay
* saturated on the stack's swing at ss, 1.14 V; at a quarter of the stage's width the ring
* compressed above 1.3 mA at the slow corner
xnref nsum nsum vss vss sg13_lv_nmos w=224u l=0.52u ng=56
xnref_off nsum pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* pmos starving reference
xpcopy psum nsum vss vss sg13_lv_nmos w=112u l=0.52u ng=28
xpref psum psum vdd vdd sg13_lv_pmos w=224u l=0.52u ng=56
xpref_off psum pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* ring stage 1
* The feedback devices are a third of the series pmos and half of the series nmos, twice their
* earlier share, so the middle nodes settle within every half period at every current. With half
* of this the ring ran in two modes at low current and passed between them within a record.
xs1_ps s1_p psum vdd vdd sg13_lv_pmos w=448u l=0.52u ng=112
xs1_p1 s1_pm ring3 s1_p vdd sg13_lv_pmos w=24u l=0.13u ng=6
xs1_p2 ring1 ring3 s1_pm vdd sg13_lv_pmos w=24u l=0.13u ng=6
xs1_pf vss ring1 s1_pm vdd sg13_lv_pmos w=8u l=0.13u ng=4
xs1_n2 ring1 ring3 s1_nm vss sg13_lv_nmos w=12u l=0.13u ng=4
xs1_n1 s1_nm ring3 s1_n vss sg13_lv_nmos w=12u l=0.13u ng=4
xs1_nf vdd ring1 s1_nm vss sg13_lv_nmos w=6.4u l=0.13u ng=4
xs1_ns s1_n nsum vss vss sg13_lv_nmos w=224u l=0.52u ng=56

* ring stage 2
xs2_ps s2_p psum vdd vdd sg13_lv_pmos w=448u l=0.52u ng=112
xs2_p1 s2_pm ring1 s2_p vdd sg13_lv_pmos w=24u l=0.13u ng=6
xs2_p2 ring2 ring1 s2_pm vdd sg13_lv_pmos w=24u l=0.13u ng=6
xs2_pf vss ring2 s2_pm vdd sg13_lv_pmos w=8u l=0.13u ng=4
xs2_n2 ring2 ring1 s2_nm vss sg13_lv_nmos w=12u l=0.13u ng=4
xs2_n1 s2_nm ring1 s2_n vss sg13_lv_nmos w=12u l=0.13u ng=4
xs2_nf vdd ring2 s2_nm vss sg13_lv_nmos w=6.4u l=0.13u ng=4
xs2_ns s2_n nsum vss vss sg13_lv_nmos w=224u l=0.52u ng=56

* ring stage 3
xs3_ps s3_p psum vdd vdd sg13_lv_pmos w=448u l=0.52u ng=112
xs3_p1 s3_pm ring2 s3_p vdd sg13_lv_pmos w=24u l=0.13u ng=6
xs3_p2 ring3 ring2 s3_pm vdd sg13_lv_pmos w=24u l=0.13u ng=6
xs3_pf vss ring3 s3_pm vdd sg13_lv_pmos w=8u l=0.13u ng=4
xs3_n2 ring3 ring2 s3_nm vss sg13_lv_nmos w=12u l=0.13u ng=4
xs3_n1 s3_nm ring2 s3_n vss sg13_lv_nmos w=12u l=0.13u ng=4
xs3_nf vdd ring3 s3_nm vss sg13_lv_nmos w=6.4u l=0.13u ng=4
xs3_ns s3_n nsum vss vss sg13_lv_nmos w=224u l=0.52u ng=56

* ring state in power-down
* ring1 low against a low ring3 leaves stage 1 with a full-rail input to act on when pd
* falls, so the ring never waits in a balanced state for noise
xhold_1 ring1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhold_2 ring2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xhold_3 ring3 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* squaring inverters
xsq1_p square ring3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsq1_n square ring3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsq2_p clk_vco square vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xsq2_n clk_vco square vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends
