.subckt shoclk_vtoi vdd vss vctrl pd ibp pdb nsum psum leg0 leg1 leg3

* power-down inverter
xpdn_p pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpdn_n pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference from the bias block, 10 uA
xibp_d ibp ibp vss vss sg13_lv_nmos w=2u l=1u ng=1
xibp_off ibp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* nmos input half, works from about 0.4 V up
* split tails joined by 60 kOhm keep 20 uA for slewing at a third of the pair's
* transconductance, and both halves fold into amp_out through mirrors so that amp_out can sit low
xtail_ctrl ntail_ctrl ibp vss vss sg13_lv_nmos w=2u l=1u ng=1
xtail_fb ntail_fb ibp vss vss sg13_lv_nmos w=2u l=1u ng=1
xdeg_n ntail_ctrl ntail_fb vss rppd w=0.5u l=115u b=0
xin_ctrl nctrl vctrl ntail_ctrl vss sg13_lv_nmos w=4u l=0.26u ng=2
xin_fb nfb vtoi ntail_fb vss sg13_lv_nmos w=4u l=0.26u ng=2
xpd_ctrl nctrl nctrl vdd vdd sg13_lv_pmos w=4u l=0.52u ng=1
xpd_fb nfb nfb vdd vdd sg13_lv_pmos w=4u l=0.52u ng=1
xpo_fb amp_out nfb vdd vdd sg13_lv_pmos w=4u l=0.52u ng=1
xpo_ctrl ncopy nctrl vdd vdd sg13_lv_pmos w=4u l=0.52u ng=1
xnd_copy ncopy ncopy vss vss sg13_lv_nmos w=2u l=0.52u ng=1
xno_copy amp_out ncopy vss vss sg13_lv_nmos w=2u l=0.52u ng=1

* pmos input half, works from 0 V to about 0.5 V
* pair bulks on their tails, which keeps the threshold down at ss and -40 C
xptail_ref pbias ibp vss vss sg13_lv_nmos w=2u l=1u ng=1
xpbias_d pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xpbias_off pbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xptail_ctrl ptail_ctrl pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xptail_fb ptail_fb pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xdeg_p ptail_ctrl ptail_fb vss rppd w=0.5u l=115u b=0
xpin_ctrl pctrl vctrl ptail_ctrl ptail_ctrl sg13_lv_pmos w=8u l=0.26u ng=2
xpin_fb pfb vtoi ptail_fb ptail_fb sg13_lv_pmos w=8u l=0.26u ng=2
xnd_ctrl pctrl pctrl vss vss sg13_lv_nmos w=2u l=0.52u ng=1
xnd_fb pfb pfb vss vss sg13_lv_nmos w=2u l=0.52u ng=1
xno_fb amp_out pfb vss vss sg13_lv_nmos w=2u l=0.52u ng=1
xno_ctrl pcopy pctrl vss vss sg13_lv_nmos w=2u l=0.52u ng=1
xpd_copy pcopy pcopy vdd vdd sg13_lv_pmos w=4u l=0.52u ng=1
xpo_copy amp_out pcopy vdd vdd sg13_lv_pmos w=4u l=0.52u ng=1

* output device, its current is vctrl / 75 kOhm
* the amplifier holds vtoi at vctrl, because vctrl - Vth on a plain source-degenerated
* nmos is close to zero at the low tap and the curve would flatten there
* 20 kOhm in the source cuts the stage's gain to about 3, which with the kick capacitor on
* amp_out gives 55 to 65 degrees; the legs carry the same resistance per unit width
xout vtoi amp_out out_s vdd sg13_lv_pmos w=8u l=0.52u ng=2
xout_s vdd out_s vss rppd w=0.5u l=38.5u b=0
xres vtoi vss vss rppd w=0.5u l=147u b=0
xamp_off amp_out pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* band legs, 0.78 : 1.21 : 1.98 : 3.21 of the output device
* band 3 gets an extra leg, because the ring's frequency bends over at its highest currents
xleg_base nsum amp_out base_s vdd sg13_lv_pmos w=6.2u l=0.52u ng=2
xbase_s vdd base_s vss rppd w=0.5u l=49.6u b=0
xleg_0 leg0 amp_out leg0_s vdd sg13_lv_pmos w=3.5u l=0.52u ng=1
xleg0_s vdd leg0_s vss rppd w=0.5u l=87.9u b=0
xleg_1 leg1 amp_out leg1_s vdd sg13_lv_pmos w=9.6u l=0.52u ng=2
xleg1_s vdd leg1_s vss rppd w=0.5u l=32.1u b=0
xleg_3 leg3 amp_out leg3_s vdd sg13_lv_pmos w=6.4u l=0.52u ng=2
xleg3_s vdd leg3_s vss rppd w=0.5u l=48.1u b=0

* keep-alive leg, 0.5 uA
xkeep_n keep ibp vss vss sg13_lv_nmos w=0.2u l=1u ng=1
xkeep_d keep keep vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xkeep_off keep pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xkeep_p nsum keep vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1

* start kicks
* the falling pd edge throws amp_out, pbias, nsum and psum near their running values,
* because the reference currents alone take 40 to 60 ns to slew these nodes off the rails.
* nsum and psum land at band 0's low tap, and the kick on amp_out is its compensation.
xkick_a pd amp_out cap_cmim w=8.5u l=8.5u
xkick_b pd pbias cap_cmim w=5u l=5u
xkick_n nsum pdb cap_cmim w=7.5u l=7.5u
xkick_p pd psum cap_cmim w=12.5u l=12.5u

* wire estimate
cw_amp amp_out vss 2f
cw_vtoi vtoi vss 1f
cw_pbias pbias vss 1f
cw_nsum nsum vss 3f
cw_psum psum vss 3f

.ends
