.subckt shoclk_pfd vdd vss ref fb rst up upb dn dnb win

* ref and fb input stages, equal
* The flip-flops respond later to a slow edge than to a fast one, about 0.3 ps for each ps of
* rise time through plain gates, and fb from the divider may rise slower than a 50 ps reference
* (63 ps at slow through its output stage, 160 ps through the former one). A wide nmos against a minimum pmos trips the first stage near 0.4 V, early
* on a slow edge, which halves that dependence, and the second stage tips the other way.
xref_inverted_n ref_inverted ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xref_inverted_p ref_inverted ref vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xref_buffered_n ref_buffered ref_inverted vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xref_buffered_p ref_buffered ref_inverted vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xfb_inverted_n fb_inverted fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfb_inverted_p fb_inverted fb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xfb_buffered_n fb_buffered fb_inverted vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfb_buffered_p fb_buffered fb_inverted vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* up flip-flop
* up_arm floats while ref is high, and a reference stopped high lets it leak to a
* false set after about 0.7 us at ff and 125 C, so rst must cover a lost reference
* The set stack was 0.6u: up_low then fell in about 150 ps at typical, the side that set last
* was still near 0.15 V when reset pulled it up, and it reset 12 ps early at 100 ps of offset
* (pump bench sweeps at typical), which steepened the zero and spread the mismatch samples.
* The 2u stack, 1u arm pull-down and 2.4u set pull-up leave 5 ps there, and give a shortest
* pulse of 166 ps at typical, 117 ps at ff and 227 ps at ss (hand runs of the pfd bench on
* commit 0a37890 with these sizes).
xup_arm_p1 up_arm_mid reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xup_arm_p2 up_arm ref_buffered up_arm_mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xup_arm_n up_arm reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xup_low_parm up_low up_arm vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xup_low_nref up_low ref_buffered up_low_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xup_low_narm up_low_mid up_arm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* weak keeper holds up_low while ref is low
xup_keep_p up_low up_mid vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xup_keep_n up_low up_mid vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* dn flip-flop, a copy of the up side
xdn_arm_p1 dn_arm_mid reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdn_arm_p2 dn_arm fb_buffered dn_arm_mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdn_arm_n dn_arm reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdn_low_parm dn_low dn_arm vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xdn_low_nfb dn_low fb_buffered dn_low_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xdn_low_narm dn_low_mid dn_arm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* weak keeper holds dn_low while fb is low
xdn_keep_p dn_low dn_mid vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xdn_keep_n dn_low dn_mid vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* up and upb drivers
* The pass gate stands in for the first inverter of the upb side. Each line carries a 0.5u nmos and
* a 1u pmos of the pump's steering switches and its wire, which the pfd bench's 5 fF stands for,
* and the sizes are trimmed for 3.7 ps between the mid-rail crossings at typical, 8.3 ps at ss
* and 4.7 ps at ff (same runs).
xup_mid_p up_mid up_low vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xup_mid_n up_mid up_low vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xupb_p upb up_mid vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xupb_n upb up_mid vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xup_pass_n up_low vdd up_pass vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xup_pass_p up_low vss up_pass vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xup_p up up_pass vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xup_n up up_pass vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1

* dn and dnb drivers
xdn_mid_p dn_mid dn_low vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xdn_mid_n dn_mid dn_low vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdnb_p dnb dn_mid vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xdnb_n dnb dn_mid vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdn_pass_n dn_low vdd dn_pass vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn_pass_p dn_low vss dn_pass vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdn_p dn dn_pass vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xdn_n dn dn_pass vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1

* rst inverter
xrst_b_p rst_b rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xrst_b_n rst_b rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* reset by up and dn together or by rst, one and-or-invert gate
* the series pairs are built in both orders so that up and dn see equal loads
xreset_pa1 reset_mid1 up_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset_pa2 reset dn_low reset_mid1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset_pb1 reset_mid2 dn_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset_pb2 reset up_low reset_mid2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset_prst reset rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xreset_nrst reset rst_b reset_low vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_n1 reset_low up_low vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xreset_n2 reset_low dn_low vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* pulse, up or dn, minimum size off the fast path
xpulse_p1 pulse up_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xpulse_p2 pulse dn_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xpulse_na1 pulse up_low pulse_mid1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpulse_na2 pulse_mid1 dn_low vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpulse_nb1 pulse dn_low pulse_mid2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpulse_nb2 pulse_mid2 up_low vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpulse_b_p pulse_b pulse vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpulse_b_n pulse_b pulse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* window delay
* 26 kOhm into 26 fF, about 1 ns, and its spread follows the passives rather than
* the gates: win turns low above a 1.05 ns pulse at typical, 1.40 ns slow, 0.78 ns fast
xramp_r pulse_b ramp vss rppd w=0.5u l=50u b=0
xramp_c ramp vss cap_cmim w=4.2u l=4.2u
xlate_p late ramp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlate_n late ramp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* window master, open while pulse is high
* the flip-flop stores whether the pulse ended before its delayed copy rose
xmaster_in_n late pulse master vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmaster_in_p late pulse_b master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmaster_b_p1 master_b_mid master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmaster_b_p2 master_b rst master_b_mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmaster_b_n1 master_b master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmaster_b_n2 master_b rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmaster_keep_p master_keep master_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmaster_keep_n master_keep master_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmaster_fb_n master_keep pulse_b master vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmaster_fb_p master_keep pulse master vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* window slave, open while pulse is low
* rst clears win and loads the master so that win stays low after rst falls
xslave_in_n master pulse_b slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xslave_in_p master pulse slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwin_p1 win_mid slave vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwin_p2 win rst win_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwin_n1 win slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xwin_n2 win rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xslave_keep_p slave_keep win vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xslave_keep_n slave_keep win vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xslave_fb_n slave_keep pulse slave vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xslave_fb_p slave_keep pulse_b slave vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* wire estimate
cw_ref_inverted ref_inverted vss 0.5f
cw_fb_inverted fb_inverted vss 0.5f
cw_ref_buffered ref_buffered vss 1f
cw_fb_buffered fb_buffered vss 1f
cw_up_arm up_arm vss 1f
cw_dn_arm dn_arm vss 1f
cw_up_low up_low vss 2f
cw_dn_low dn_low vss 2f
cw_up_pass up_pass vss 0.5f
cw_dn_pass dn_pass vss 0.5f
cw_up_mid up_mid vss 0.5f
cw_dn_mid dn_mid vss 0.5f
cw_reset reset vss 3f
cw_pulse pulse vss 2f
cw_pulse_b pulse_b vss 2f
cw_ramp ramp vss 1f
cw_late late vss 0.5f
cw_master master vss 0.5f
cw_slave slave vss 0.5f

.ends shoclk_pfd
