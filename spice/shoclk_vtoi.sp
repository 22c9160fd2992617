.subckt shoclk_vtoi vdd vss vctrl pd ibp band1 band0 pdb nsum psum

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

* output device, its current is vctrl / 3 kOhm and the fixed part
* the amplifier holds vtoi at vctrl, because vctrl - Vth on a plain source-degenerated
* nmos is close to zero at the low tap and the curve would flatten there
xout vtoi amp_out out_s vdd sg13_lv_pmos w=64u l=0.5u ng=16
xout_s vdd out_s vss rppd w=5.33u l=9.25u b=0
xres vtoi vss vss rppd w=4u l=46.15u b=0
xamp_off amp_out pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* fixed part, offset_ref across 0.82 of xres sunk from vtoi
* The output device then carries a fixed part as well as vctrl / R, so each band tunes less than
* 2.3 : 1 in current and 600 MHz is reached in a lower band, whose gain is lower. offset_ref is a
* threshold and does not follow vdd, which a vdd / 7 ladder did while the loop held vctrl against
* vss. It falls with temperature and is highest on slow devices, the way that narrows the ring's
* own spread, where a part from the bias block's current moved 2.7 : 1 the other way.
xoffset vtoi offset_gate offset_s vss sg13_lv_nmos w=48u l=1u ng=12
* 66 uA at typical, 26 % of the output device's current at the middle tap
xoffset_r offset_s vss vss rppd w=4u l=38u b=0

* threshold reference
* three times pbias's diode, 30 uA, so the ladder's 6 uA leaves the threshold device 12 uA at ss,
* 1.14 V, -40 C, where the bias gives 6.4 uA
xref_source ref_cascode_s pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3
xref_cascode threshold ref_cascode_gate ref_cascode_s vdd sg13_lv_pmos w=6u l=0.5u ng=3
* the cascode's gate 0.87 to 1.03 V below vdd, which leaves xref_source at least 0.23 V of drain
xcascode_n ref_cascode_gate ibp vss vss sg13_lv_nmos w=2u l=1u ng=1
xcascode_d ref_cascode_gate ref_cascode_gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xcascode_off ref_cascode_gate pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* Wide, so it runs in weak inversion, where its gate voltage falls fastest with temperature and
* moves least with its current, which follows the bias block's 29 % a volt at ff, 1.14 V, 125 C.
xthreshold threshold threshold vss vss sg13_lv_nmos w=80u l=1u ng=16
* Five sevenths of the threshold, at most 0.21 V at ss, 1.14 V, -40 C, so xoffset keeps 0.12 V
* of drain at the low tap. 51 kOhm in all, so the ladder takes under half the threshold device's
* current.
xladder_1 threshold ladder_1 vss rppd w=1u l=28u b=0
xladder_2 ladder_1 offset_ref vss rppd w=1u l=28u b=0
xladder_3 offset_ref ladder_3 vss rppd w=1u l=28u b=0
xladder_4 ladder_3 ladder_4 vss rppd w=1u l=28u b=0
xladder_5 ladder_4 ladder_5 vss rppd w=1u l=28u b=0
xladder_6 ladder_5 ladder_6 vss rppd w=1u l=28u b=0
xladder_7 ladder_6 vss vss rppd w=1u l=28u b=0
xladder_c offset_ref vss cap_cmim w=20u l=20u
* amplifier, pmos pair near 0.17 V at 40 uA a side
* Its input noise reaches the ring unfiltered above the loop's bandwidth: at 5 uA a side and
* 4 um by 1 um inputs it put 40 nV/sqrt(Hz) on offset_s at 1 MHz and the fast corner's figure
* of merit within 0.5 dB of its row. At 20 uA a side, with the fixed part over two thirds of xres,
* the converter's noise at vctrl was 54 nV/sqrt(Hz) at 1 MHz at fast, against 50 now.
xoffset_tail offset_tail pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xoffset_in_ref offset_mirror offset_ref offset_tail offset_tail sg13_lv_pmos w=32u l=1u ng=8
xoffset_in_fb offset_gate offset_s offset_tail offset_tail sg13_lv_pmos w=32u l=1u ng=8
xoffset_load_d offset_mirror offset_mirror vss vss sg13_lv_nmos w=16u l=2u ng=4
xoffset_load offset_gate offset_mirror vss vss sg13_lv_nmos w=16u l=2u ng=4
* the gate's capacitance is the loop's one pole
xoffset_c offset_gate vss cap_cmim w=18u l=18u
xoffset_off offset_gate pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* band decode
* leg gates are switched, never the legs' current path, so no band loses headroom to a switch
xinv0_p band0b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv0_n band0b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1_p band1b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv1_n band1b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand_pa both_b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand_pb both_b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand_na both_b band0 nand_m vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand_nb nand_m band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv3_p both both_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv3_n both both_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* band legs, 1.0625 : 0.5 : 1.1875 : 0.25 of the output device
* Bands 0 to 3 take 1.0625, 1.5625, 2.25 and 2.9375 of it, steps of 1.47, 1.44 and 1.31. With the
* threshold's fixed part these leave band 0 at the low tap under 260 MHz, band 3 at the high tap
* over 700 MHz and at least 19 % overlap at the corners and crossings on the drawn ring's
* extraction, and the gain at lock under 750 MHz/V. Each leg has the output device's length and
* its source resistor scaled in width, so every leg drops the same voltage.
xleg_base nsum amp_out base_s vdd sg13_lv_pmos w=68u l=0.5u ng=17
xbase_s vdd base_s vss rppd w=5.67u l=9.25u b=0
xleg_0 nsum gate0 leg0_s vdd sg13_lv_pmos w=32u l=0.5u ng=8
xleg0_s vdd leg0_s vss rppd w=2.67u l=9.25u b=0
xleg_1 nsum gate1 leg1_s vdd sg13_lv_pmos w=76u l=0.5u ng=19
xleg1_s vdd leg1_s vss rppd w=6.33u l=9.25u b=0
xleg_3 nsum gate3 leg3_s vdd sg13_lv_pmos w=16u l=0.5u ng=4
xleg3_s vdd leg3_s vss rppd w=1.33u l=9.25u b=0

* leg gate switches, on to amp_out or held at vdd
xpass0_n gate0 band0 amp_out vss sg13_lv_nmos w=2u l=0.13u ng=1
xpass0_p gate0 band0b amp_out vdd sg13_lv_pmos w=2u l=0.13u ng=1
xhold0 gate0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpass1_n gate1 band1 amp_out vss sg13_lv_nmos w=2u l=0.13u ng=1
xpass1_p gate1 band1b amp_out vdd sg13_lv_pmos w=2u l=0.13u ng=1
xhold1 gate1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpass3_n gate3 both amp_out vss sg13_lv_nmos w=2u l=0.13u ng=1
xpass3_p gate3 both_b amp_out vdd sg13_lv_pmos w=2u l=0.13u ng=1
xhold3 gate3 both vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* keep-alive leg, 20 uA at vctrl = 0, handed over to the converter as vctrl rises
* The hand-over leg copies half the converter's current into the keep-alive's diode, so the
* keep-alive falls to nothing below the low tap at every corner and band 0 there is the
* converter's alone; a fixed 20 uA follows the bias block's PTAT reference up to 36 uA at ff,
* 1.14 V, 125 C, where the ring runs fastest at low current.
xkeep_n keep ibp vss vss sg13_lv_nmos w=4u l=1u ng=1
xkeep_d keep keep vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xkeep_off keep pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xkeep_p nsum keep vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xhand keep amp_out hand_s vdd sg13_lv_pmos w=32u l=0.5u ng=8
xhand_s vdd hand_s vss rppd w=2.67u l=9.25u b=0

* start kicks
* the falling pd edge throws amp_out, pbias, nsum and psum near their running values,
* because the reference currents alone take 40 to 60 ns to slew these nodes off the rails.
* The nsum and psum kicks were sized to land at band 0's low tap before the fixed part, about half
* its present current there, which still gives the first edge within 9 ns at ss, 1.14 V, -40 C.
* The kick on amp_out is its compensation.
xkick_a kick amp_out cap_cmim w=42u l=42u
xkick_b kick pbias cap_cmim w=7u l=7u
xkick_i ibp pdb cap_cmim w=9u l=9u
xkick_n nsum pdb cap_cmim w=25.7u l=25.7u
xkick_p kick psum cap_cmim w=30.4u l=30.4u
* offset_gate from 0 to about half of vdd, near its running value, as pdb rises
xkick_o pdb offset_gate cap_cmim w=16u l=16u

* start boost
* A current pulse into nsum for the first 20 to 40 ns after pd falls, as kick's fall pulls boost
* down and the resistor lets it back in about 20 ns. The kicks alone left the keep-alive's first
* edge 36 ns after pd at ss, 1.14 V, -40 C, where each of its stage transitions takes 12 ns.
xboost nsum boost vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xboost_c kick boost cap_cmim w=12u l=12u
xboost_r vdd boost vss rhigh w=0.5u l=37u b=0
* kick's rise at power-down throws boost above vdd, 0.4 V over at typical with this clamp and
* 0.69 V with one of 0.5 um, where the drain junction alone held it
xboost_off boost pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* wire estimate
cw_amp amp_out vss 2f
cw_vtoi vtoi vss 1f
cw_pbias pbias vss 1f
cw_nsum nsum vss 3f
cw_psum psum vss 3f
cw_gate0 gate0 vss 2f
cw_gate1 gate1 vss 2f
cw_gate3 gate3 vss 2f
cw_keep keep vss 2f
cw_boost boost vss 1f
cw_offset_gate offset_gate vss 2f
cw_offset_s offset_s vss 1f
cw_offset_ref offset_ref vss 2f
cw_threshold threshold vss 2f
cw_ref_cascode_gate ref_cascode_gate vss 1f

.ends
