.subckt shoclk_vco vdd vss vctrl band1 band0 pd ibp clk_vco

* power-down inverter
xpdn_p pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpdn_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference from the bias block, 10 uA
xibp_d ibp ibp vss vss sg13_lv_nmos w=2u l=1u ng=1
xibp_off ibp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* amplifier tail, 10 uA
xtail tail ibp vss vss sg13_lv_nmos w=2u l=1u ng=1
* input pair in weak inversion, works down to 0.33 V
xin_ctrl amp_out vctrl tail vss sg13_lv_nmos w=4u l=0.52u ng=2
xin_fb amp_mirror vtoi tail vss sg13_lv_nmos w=4u l=0.52u ng=2
xload_d amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=2u l=0.52u ng=1
xload_o amp_out amp_mirror vdd vdd sg13_lv_pmos w=2u l=0.52u ng=1

* output device, its current is vctrl / 75 kOhm
* the amplifier holds vtoi at vctrl, because vctrl - Vth on a plain source-degenerated
* nmos is close to zero at the low tap and the curve would flatten there
xout vtoi amp_out vdd vdd sg13_lv_pmos w=8u l=0.52u ng=2
xres vtoi vss vss rppd w=0.5u l=147u b=0
* loop compensation
xcomp amp_out vdd cap_cmim w=10u l=10u
xamp_off amp_out pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* band legs, 1 : 1.4 : 1.9 : 2.6
* band 3 gets an extra leg through two switches in series, because the ring's
* frequency bends over at its highest currents
* nmos switches, because nsum sits near 0.45 V
xleg_base nsum amp_out vdd vdd sg13_lv_pmos w=8u l=0.52u ng=2
xleg_0 leg0 amp_out vdd vdd sg13_lv_pmos w=3.2u l=0.52u ng=1
xsw_0 leg0 band0 nsum vss sg13_lv_nmos w=1u l=0.13u ng=1
xleg_1 leg1 amp_out vdd vdd sg13_lv_pmos w=7.2u l=0.52u ng=2
xsw_1 leg1 band1 nsum vss sg13_lv_nmos w=1u l=0.13u ng=1
xleg_3 leg3 amp_out vdd vdd sg13_lv_pmos w=2.4u l=0.52u ng=1
xsw_3a leg3 band1 leg3b vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_3b leg3b band0 nsum vss sg13_lv_nmos w=1u l=0.13u ng=1

* keep-alive leg, 1 uA
xkeep_n keep ibp vss vss sg13_lv_nmos w=0.2u l=1u ng=1
xkeep_d keep keep vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xkeep_off keep pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xkeep_p nsum keep vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* nmos starving reference
xnref nsum nsum vss vss sg13_lv_nmos w=8u l=0.52u ng=4
xnref_off nsum pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnref_dec vss nsum vss vss sg13_lv_nmos w=10u l=5u ng=2
* pmos starving reference
xpcopy psum nsum vss vss sg13_lv_nmos w=8u l=0.52u ng=4
xpref psum psum vdd vdd sg13_lv_pmos w=16u l=0.52u ng=4
xpref_off psum pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpref_dec vdd psum cap_cmim w=15u l=15u

* ring stage 1
xs1_ps s1_p psum vdd vdd sg13_lv_pmos w=56u l=0.52u ng=14
xs1_p1 s1_pm ring3 s1_p vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs1_p2 ring1 ring3 s1_pm vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs1_pf vss ring1 s1_pm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xs1_n2 ring1 ring3 s1_nm vss sg13_lv_nmos w=2u l=0.13u ng=1
xs1_n1 s1_nm ring3 s1_n vss sg13_lv_nmos w=2u l=0.13u ng=1
xs1_nf vdd ring1 s1_nm vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xs1_ns s1_n nsum vss vss sg13_lv_nmos w=28u l=0.52u ng=14

* ring stage 2
xs2_ps s2_p psum vdd vdd sg13_lv_pmos w=56u l=0.52u ng=14
xs2_p1 s2_pm ring1 s2_p vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs2_p2 ring2 ring1 s2_pm vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs2_pf vss ring2 s2_pm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xs2_n2 ring2 ring1 s2_nm vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2_n1 s2_nm ring1 s2_n vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2_nf vdd ring2 s2_nm vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xs2_ns s2_n nsum vss vss sg13_lv_nmos w=28u l=0.52u ng=14

* ring stage 3
xs3_ps s3_p psum vdd vdd sg13_lv_pmos w=56u l=0.52u ng=14
xs3_p1 s3_pm ring2 s3_p vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs3_p2 ring3 ring2 s3_pm vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs3_pf vss ring3 s3_pm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xs3_n2 ring3 ring2 s3_nm vss sg13_lv_nmos w=2u l=0.13u ng=1
xs3_n1 s3_nm ring2 s3_n vss sg13_lv_nmos w=2u l=0.13u ng=1
xs3_nf vdd ring3 s3_nm vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xs3_ns s3_n nsum vss vss sg13_lv_nmos w=28u l=0.52u ng=14

* squaring inverters
xsq1_p square ring3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsq1_n square ring3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsq2_p clk_vco square vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xsq2_n clk_vco square vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* wire estimate
cw_ring1 ring1 vss 2f
cw_ring2 ring2 vss 2f
cw_ring3 ring3 vss 2f
cw_nsum nsum vss 3f
cw_psum psum vss 3f
cw_amp amp_out vss 2f
cw_vtoi vtoi vss 1f
cw_clk clk_vco vss 2f

.ends
