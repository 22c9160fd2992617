.subckt shoclk_vtoi vdd vss vctrl pd ibp pdb nsum psum leg0 leg1 leg3

* power-down inverter
xpdn_p pdb pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xpdn_n pdb pd vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xkick_drv_p kick pdb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xkick_drv_n kick pdb vss vss sg13_lv_nmos w=12u l=0.13u ng=3

* reference from the bias block, 10 uA
xibp_d ibp ibp vss vss sg13_lv_nmos w=2u l=1u ng=1
xibp_off ibp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* nmos input half, works from about 0.4 V up
* one undegenerated tail, so the pair's transconductance is high against the noise of its loads
xtail_n ntail ibp vss vss sg13_lv_nmos w=16u l=1u ng=4
xin_ctrl nctrl vctrl ntail vss sg13_lv_nmos w=8u l=0.5u ng=2
xin_fb nfb vtoi ntail vss sg13_lv_nmos w=8u l=0.5u ng=2
xpd_ctrl nctrl nctrl vdd vdd sg13_lv_pmos w=12u l=1u ng=3
xpd_fb nfb nfb vdd vdd sg13_lv_pmos w=12u l=1u ng=3
xpo_fb amp_out nfb vdd vdd sg13_lv_pmos w=12u l=1u ng=3
xpo_ctrl ncopy nctrl vdd vdd sg13_lv_pmos w=12u l=1u ng=3
xnd_copy ncopy ncopy vss vss sg13_lv_nmos w=4u l=1u ng=1
xno_copy amp_out ncopy vss vss sg13_lv_nmos w=4u l=1u ng=1

* pmos input half, works from 0 V to about 0.5 V
* pair bulks on their tail, which keeps the threshold down at ss and -40 C
xptail_ref pbias ibp vss vss sg13_lv_nmos w=2u l=1u ng=1
xpbias_d pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xpbias_off pbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xptail ptail pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xpin_ctrl pctrl vctrl ptail ptail sg13_lv_pmos w=16u l=0.5u ng=4
xpin_fb pfb vtoi ptail ptail sg13_lv_pmos w=16u l=0.5u ng=4
xnd_ctrl pctrl pctrl vss vss sg13_lv_nmos w=4u l=1u ng=1
xnd_fb pfb pfb vss vss sg13_lv_nmos w=4u l=1u ng=1
xno_fb amp_out pfb vss vss sg13_lv_nmos w=4u l=1u ng=1
xno_ctrl pcopy pctrl vss vss sg13_lv_nmos w=4u l=1u ng=1
xpd_copy pcopy pcopy vdd vdd sg13_lv_pmos w=12u l=1u ng=3
xpo_copy amp_out pcopy vdd vdd sg13_lv_pmos w=12u l=1u ng=3

* output device, its current is vctrl / 4 kOhm
* the amplifier holds vtoi at vctrl, because vctrl - Vth on a plain source-degenerated
* nmos is close to zero at the low tap and the curve would flatten there
xout vtoi amp_out out_s vdd sg13_lv_pmos w=64u l=0.5u ng=16
xout_s vdd out_s vss rppd w=4u l=18.5u b=0
xres vtoi vss vss rppd w=4u l=61.5u b=0
xamp_off amp_out pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* band legs, 1.6 : 2.65 : 4.35 : 7.2 of the output device
* each leg has the output device's length and its source resistor scaled in width, so that
* every leg drops the same voltage
xleg_base nsum amp_out base_s vdd sg13_lv_pmos w=102.4u l=0.5u ng=26
xbase_s vdd base_s vss rppd w=6.4u l=18.5u b=0
xleg_0 leg0 amp_out leg0_s vdd sg13_lv_pmos w=67.2u l=0.5u ng=17
xleg0_s vdd leg0_s vss rppd w=4.2u l=18.5u b=0
xleg_1 leg1 amp_out leg1_s vdd sg13_lv_pmos w=176u l=0.5u ng=44
xleg1_s vdd leg1_s vss rppd w=11u l=18.5u b=0
xleg_3 leg3 amp_out leg3_s vdd sg13_lv_pmos w=115.2u l=0.5u ng=29
xleg3_s vdd leg3_s vss rppd w=7.2u l=18.5u b=0

* keep-alive leg, 20 uA
xkeep_n keep ibp vss vss sg13_lv_nmos w=4u l=1u ng=1
xkeep_d keep keep vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xkeep_off keep pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xkeep_p nsum keep vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* start kicks
* the falling pd edge throws amp_out, pbias, nsum and psum near their running values,
* because the reference currents alone take 40 to 60 ns to slew these nodes off the rails.
* nsum and psum land at band 0's low tap, and the kick on amp_out is its compensation.
xkick_a kick amp_out cap_cmim w=30u l=30u
xkick_b kick pbias cap_cmim w=7u l=7u
xkick_i ibp pdb cap_cmim w=9u l=9u
xkick_n nsum pdb cap_cmim w=21u l=21u
xkick_p kick psum cap_cmim w=23u l=23u

* wire estimate
cw_amp amp_out vss 2f
cw_vtoi vtoi vss 1f
cw_pbias pbias vss 1f
cw_nsum nsum vss 3f
cw_psum psum vss 3f

.ends
