.subckt shoclk_cp vdd vss up upb dn dnb cp_en trim3 trim2 trim1 trim0 pre_en pre_sel1 pre_sel0 ibn vctrl vc1

* bias input, 10 uA drawn by the bias block
xbias_diode ibn ibn vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* 5 uA legs for the amplifier tails
xbias_leg nbias ibn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xbias_nd nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* wire estimate
c_nbias nbias vss 5f

* cascode gate biases, 5 uA legs into diodes
* vcasn holds the sink's drain at 0.07 to 0.31 V over the corners, taps low and high and trims 0
* and 15, and vcasp the source's drain 0.13 to 0.29 V below vdd (hand operating points on commit
* 0a37890 with these sizes); a longer nmos diode starved the fast corner, a shorter one left the
* sink's cascode without room at the slow corner's low tap
xcasn_leg vcasn ibn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xcasn_diode vcasn vcasn vss vss sg13_lv_nmos w=1u l=3u ng=1
xcasp_leg vcasp nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xcasp_diode vcasp vcasp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* wire estimate
c_vcasn vcasn vss 5f
* wire estimate
c_vcasp vcasp vss 5f

* reference divider, 7/12 of vdd
xdiv1 vdd div_a vss rppd w=2u l=107u b=0
xdiv2 div_a div_b vss rppd w=2u l=107u b=0
xdiv3 div_b div_c vss rppd w=2u l=107u b=0
xdiv4 div_c div_d vss rppd w=2u l=107u b=0
xdiv5 div_d vref vss rppd w=2u l=107u b=0
xdiv6 vref div_e vss rppd w=2u l=107u b=0
xdiv7 div_e div_f vss rppd w=2u l=107u b=0
xdiv8 div_f div_g vss rppd w=2u l=107u b=0
xdiv9 div_g div_h vss rppd w=2u l=107u b=0
xdiv10 div_h div_i vss rppd w=2u l=107u b=0
xdiv11 div_i div_j vss rppd w=2u l=107u b=0
xdiv12 div_j vss vss rppd w=2u l=107u b=0
* wire estimate
c_vref vref vss 10f

* reference resistor, 78 units of the R1 segment, 2.56 uA
* The loop's gain over N spans 4.5 : 1 over the ratios and corners on the drawn ring, so the trim
* assumes a design scale of (35/100)(12 + 3 trim) uA, 4.2 to 20 uA, a 4.75 : 1 range against the
* plan's 2.9 : 1, which the reference over five diode fingers and a sink unit of one finger give at
* 80 units. 78 units set the currents 2.6 % above that: with the detector's zero as near 0 ps as
* this pump puts it, the detector's gain there is 2 % lower, and at 80 units the bandwidth after
* trim at fast, ratio 8, was 1.473 MHz against the row's 1.5 (blocks bench at fast).
xref1 vx ref_1 vss rppd w=2u l=27u b=0
xref2 ref_1 ref_2 vss rppd w=2u l=27u b=0
xref3 ref_2 ref_3 vss rppd w=2u l=27u b=0
xref4 ref_3 ref_4 vss rppd w=2u l=27u b=0
xref5 ref_4 ref_5 vss rppd w=2u l=27u b=0
xref6 ref_5 ref_6 vss rppd w=2u l=27u b=0
xref7 ref_6 ref_7 vss rppd w=2u l=27u b=0
xref8 ref_7 ref_8 vss rppd w=2u l=27u b=0
xref9 ref_8 ref_9 vss rppd w=2u l=27u b=0
xref10 ref_9 ref_10 vss rppd w=2u l=27u b=0
xref11 ref_10 ref_11 vss rppd w=2u l=27u b=0
xref12 ref_11 ref_12 vss rppd w=2u l=27u b=0
xref13 ref_12 ref_13 vss rppd w=2u l=27u b=0
xref14 ref_13 ref_14 vss rppd w=2u l=27u b=0
xref15 ref_14 ref_15 vss rppd w=2u l=27u b=0
xref16 ref_15 ref_16 vss rppd w=2u l=27u b=0
xref17 ref_16 ref_17 vss rppd w=2u l=27u b=0
xref18 ref_17 ref_18 vss rppd w=2u l=27u b=0
xref19 ref_18 ref_19 vss rppd w=2u l=27u b=0
xref20 ref_19 ref_20 vss rppd w=2u l=27u b=0
xref21 ref_20 ref_21 vss rppd w=2u l=27u b=0
xref22 ref_21 ref_22 vss rppd w=2u l=27u b=0
xref23 ref_22 ref_23 vss rppd w=2u l=27u b=0
xref24 ref_23 ref_24 vss rppd w=2u l=27u b=0
xref25 ref_24 ref_25 vss rppd w=2u l=27u b=0
xref26 ref_25 ref_26 vss rppd w=2u l=27u b=0
xref27 ref_26 ref_27 vss rppd w=2u l=27u b=0
xref28 ref_27 ref_28 vss rppd w=2u l=27u b=0
xref29 ref_28 ref_29 vss rppd w=2u l=27u b=0
xref30 ref_29 ref_30 vss rppd w=2u l=27u b=0
xref31 ref_30 ref_31 vss rppd w=2u l=27u b=0
xref32 ref_31 ref_32 vss rppd w=2u l=27u b=0
xref33 ref_32 ref_33 vss rppd w=2u l=27u b=0
xref34 ref_33 ref_34 vss rppd w=2u l=27u b=0
xref35 ref_34 ref_35 vss rppd w=2u l=27u b=0
xref36 ref_35 ref_36 vss rppd w=2u l=27u b=0
xref37 ref_36 ref_37 vss rppd w=2u l=27u b=0
xref38 ref_37 ref_38 vss rppd w=2u l=27u b=0
xref39 ref_38 ref_39 vss rppd w=2u l=27u b=0
xref40 ref_39 ref_40 vss rppd w=2u l=27u b=0
xref41 ref_40 ref_41 vss rppd w=2u l=27u b=0
xref42 ref_41 ref_42 vss rppd w=2u l=27u b=0
xref43 ref_42 ref_43 vss rppd w=2u l=27u b=0
xref44 ref_43 ref_44 vss rppd w=2u l=27u b=0
xref45 ref_44 ref_45 vss rppd w=2u l=27u b=0
xref46 ref_45 ref_46 vss rppd w=2u l=27u b=0
xref47 ref_46 ref_47 vss rppd w=2u l=27u b=0
xref48 ref_47 ref_48 vss rppd w=2u l=27u b=0
xref49 ref_48 ref_49 vss rppd w=2u l=27u b=0
xref50 ref_49 ref_50 vss rppd w=2u l=27u b=0
xref51 ref_50 ref_51 vss rppd w=2u l=27u b=0
xref52 ref_51 ref_52 vss rppd w=2u l=27u b=0
xref53 ref_52 ref_53 vss rppd w=2u l=27u b=0
xref54 ref_53 ref_54 vss rppd w=2u l=27u b=0
xref55 ref_54 ref_55 vss rppd w=2u l=27u b=0
xref56 ref_55 ref_56 vss rppd w=2u l=27u b=0
xref57 ref_56 ref_57 vss rppd w=2u l=27u b=0
xref58 ref_57 ref_58 vss rppd w=2u l=27u b=0
xref59 ref_58 ref_59 vss rppd w=2u l=27u b=0
xref60 ref_59 ref_60 vss rppd w=2u l=27u b=0
xref61 ref_60 ref_61 vss rppd w=2u l=27u b=0
xref62 ref_61 ref_62 vss rppd w=2u l=27u b=0
xref63 ref_62 ref_63 vss rppd w=2u l=27u b=0
xref64 ref_63 ref_64 vss rppd w=2u l=27u b=0
xref65 ref_64 ref_65 vss rppd w=2u l=27u b=0
xref66 ref_65 ref_66 vss rppd w=2u l=27u b=0
xref67 ref_66 ref_67 vss rppd w=2u l=27u b=0
xref68 ref_67 ref_68 vss rppd w=2u l=27u b=0
xref69 ref_68 ref_69 vss rppd w=2u l=27u b=0
xref70 ref_69 ref_70 vss rppd w=2u l=27u b=0
xref71 ref_70 ref_71 vss rppd w=2u l=27u b=0
xref72 ref_71 ref_72 vss rppd w=2u l=27u b=0
xref73 ref_72 ref_73 vss rppd w=2u l=27u b=0
xref74 ref_73 ref_74 vss rppd w=2u l=27u b=0
xref75 ref_74 ref_75 vss rppd w=2u l=27u b=0
xref76 ref_75 ref_76 vss rppd w=2u l=27u b=0
xref77 ref_76 ref_77 vss rppd w=2u l=27u b=0
xref78 ref_77 vss vss rppd w=2u l=27u b=0
* wire estimate
c_vx vx vss 10f

* reference amplifier, nmos input at 0.7 V
xva_in1 va_d1 vx va_t vss sg13_lv_nmos w=4u l=0.5u ng=2
xva_in2 va_out vref va_t vss sg13_lv_nmos w=4u l=0.5u ng=2
xva_ld1 va_d1 va_d1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xva_ld2 va_out va_d1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xva_tail va_t nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* miller capacitor around the reference device, with a nulling resistor
* At about 2.5 uA in the reference device its transconductance puts the right-half-plane zero
* of a bare 0.3 pF plate below the crossing, and the loop oscillated (-12 degrees at every corner).
* 1.2 pF and 31.5 kOhm: 68 to 89 degrees, crossing 4 to 9 MHz
xva_comp va_out va_null cap_cmim w=28u l=28u
xva_null1 va_null va_null_a vss rppd w=2u l=27u b=0
xva_null2 va_null_a va_null_b vss rppd w=2u l=27u b=0
xva_null3 va_null_b va_null_c vss rppd w=2u l=27u b=0
xva_null4 va_null_c va_null_d vss rppd w=2u l=27u b=0
xva_null5 va_null_d va_null_e vss rppd w=2u l=27u b=0
xva_null6 va_null_e va_null_f vss rppd w=2u l=27u b=0
xva_null7 va_null_f va_null_g vss rppd w=2u l=27u b=0
xva_null8 va_null_g va_null_h vss rppd w=2u l=27u b=0
xva_null9 va_null_h vx vss rppd w=2u l=27u b=0
* wire estimate
c_va va_out vss 3f

* reference current and its copy into four sink units
xref_fet vx va_out vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xref_copy nref va_out vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xref_diode nref nref vss vss sg13_lv_nmos w=10u l=8u ng=5
* wire estimate
c_nref nref vss 10f

* replica sink, eight 0.52 uA units plus binary trim legs of two units a code
* 2u by 8u units, long to keep them out of weak inversion for matching
xrs_base rn_sum nref vss vss sg13_lv_nmos w=16u l=8u ng=8
xrs_leg0 rn_l0 nref vss vss sg13_lv_nmos w=4u l=8u ng=2
xrs_leg1 rn_l1 nref vss vss sg13_lv_nmos w=8u l=8u ng=4
xrs_leg2 rn_l2 nref vss vss sg13_lv_nmos w=16u l=8u ng=8
xrs_leg3 rn_l3 nref vss vss sg13_lv_nmos w=32u l=8u ng=16
* trim switches, sized with their legs
xrs_sw0 rn_sum trim0 rn_l0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xrs_sw1 rn_sum trim1 rn_l1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xrs_sw2 rn_sum trim2 rn_l2 vss sg13_lv_nmos w=8u l=0.13u ng=4
xrs_sw3 rn_sum trim3 rn_l3 vss sg13_lv_nmos w=16u l=0.13u ng=8
* closed copies of the cascodes, steering and enable switches
xrs_cas rn_cas vcasn rn_sum vss sg13_lv_nmos w=4u l=0.3u ng=2
xrs_on_n rn_cas vdd rn_on vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrs_on_p rn_cas vss rn_on vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrs_en_n rn_on vdd rep vss sg13_lv_nmos w=2u l=0.13u ng=1
xrs_en_p rn_on vss rep vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrp_en_p rep vss rp_on vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrp_en_n rep vdd rp_on vss sg13_lv_nmos w=2u l=0.13u ng=1
xrp_on_p rp_on vss rp_cas vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrp_on_n rp_on vdd rp_cas vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrp_cas rp_cas vcasp rp_d vdd sg13_lv_pmos w=16u l=0.3u ng=4
* replica source, same as the main source
xrp_src rp_d vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=10
* wire estimate
c_rn rn_sum vss 5f
* wire estimate
c_rp rp_d vss 5f
* wire estimate
c_rn_cas rn_cas vss 2f
* wire estimate
c_rp_cas rp_cas vss 2f
* wire estimate
c_rep rep vss 5f

* replica amplifier, the pmos pair folded into the nmos pair load
xra_n1 ra_dn rep ra_tn vss sg13_lv_nmos w=4u l=0.5u ng=2
xra_n2 vbp vctrl ra_tn vss sg13_lv_nmos w=4u l=0.5u ng=2
xra_nld1 ra_dn ra_dn vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xra_nld2 vbp ra_dn vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xra_ntail ra_tn nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xra_p1 ra_d1 rep ra_tp vdd sg13_lv_pmos w=8u l=0.5u ng=2
xra_p2 ra_d2 vctrl ra_tp vdd sg13_lv_pmos w=8u l=0.5u ng=2
xra_pd1 ra_d1 ra_d1 vss vss sg13_lv_nmos w=1u l=2u ng=1
xra_pm1 vbp ra_d1 vss vss sg13_lv_nmos w=1u l=2u ng=1
xra_pd2 ra_d2 ra_d2 vss vss sg13_lv_nmos w=1u l=2u ng=1
xra_pm2 ra_dn ra_d2 vss vss sg13_lv_nmos w=1u l=2u ng=1
xra_ptail ra_tp ibn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* miller capacitor around the replica source, with a nulling resistor
* vbp carries both 80u sources' gates, about 2.6 pF, which puts the second pole near 20 MHz at trim 0; a
* 0.6 pF plate alone put the crossing there too, and the loop limit-cycled at 19 MHz.
* 14 kOhm turns the right-half-plane zero into a left-half-plane one near the second pole. The source's
* transconductance and the second pole fall with the trim current, 4.2 uA at code 0, where three units
* (10.5 kOhm) left 50 degrees at slow: 67.5 to 124 degrees, crossing 2.6 to 29 MHz over corners, taps
* and trims 0, 6 and 15, with the loop broken at the amplifier's input
xra_comp vbp ra_null cap_cmim w=52u l=52u
xra_null1 ra_null ra_null_a vss rppd w=2u l=27u b=0
xra_null2 ra_null_a ra_null_b vss rppd w=2u l=27u b=0
xra_null3 ra_null_b ra_null_c vss rppd w=2u l=27u b=0
xra_null4 ra_null_c rep vss rppd w=2u l=27u b=0
* wire estimate
c_vbp vbp vss 10f

* pump enable inverter
xen_inp cp_enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_inn cp_enb cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* wire estimate
c_enb cp_enb vss 3f

* main sink, a copy of the replica
xms_base mn_sum nref vss vss sg13_lv_nmos w=16u l=8u ng=8
xms_leg0 mn_l0 nref vss vss sg13_lv_nmos w=4u l=8u ng=2
xms_leg1 mn_l1 nref vss vss sg13_lv_nmos w=8u l=8u ng=4
xms_leg2 mn_l2 nref vss vss sg13_lv_nmos w=16u l=8u ng=8
xms_leg3 mn_l3 nref vss vss sg13_lv_nmos w=32u l=8u ng=16
* trim switches
xms_sw0 mn_sum trim0 mn_l0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xms_sw1 mn_sum trim1 mn_l1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xms_sw2 mn_sum trim2 mn_l2 vss sg13_lv_nmos w=8u l=0.13u ng=4
xms_sw3 mn_sum trim3 mn_l3 vss sg13_lv_nmos w=16u l=0.13u ng=8
* wire estimate
c_mn mn_sum vss 5f

* main source, wide to stay saturated at the high tap, long for matching
xmp_src mp_d vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=10
* wire estimate
c_mp mp_d vss 5f

* cascodes between the sources and the switches
* The source's and sink's drains carry about 50 fF each. Switched directly they moved by a few mV at
* every edge and recovered through the switches over about 0.5 ns, so part of each edge's charge
* came back through the other path: 0.2 to 1 fC a cycle, up to 70 ps of static error (hand runs of
* the pump bench's sweeps on commit 0a37890). The cascodes hold those drains still, and the
* switches see only their own small nodes.
xmp_cas mp_cas vcasp mp_d vdd sg13_lv_pmos w=16u l=0.3u ng=4
xms_cas mn_cas vcasn mn_sum vss sg13_lv_nmos w=4u l=0.3u ng=2
* wire estimate
c_mp_cas mp_cas vss 2f
* wire estimate
c_mn_cas mn_cas vss 2f
* wire estimate
c_upon up_on vss 2f
* wire estimate
c_dnon dn_on vss 2f
* wire estimate
c_upoff up_off vss 2f
* wire estimate
c_dnoff dn_off vss 2f

* steering switches next to the cascodes, enable switches beyond them
* Only the cascodes' nodes move between the dummy node and vctrl at each edge, and the steering gates
* are half the enable gates' size, so an offset of the dummy buffer moves about 0.012 fC per mV into
* vctrl, where enable gates next to the cascodes and steering gates of the enable gates' size made
* it 0.027 (typ, middle tap, trim 0, hand runs of the pump bench's sweep with 5 mV in series with the
* buffer's input). With full-size steering gates beside the enable gates their own switching left
* about 0.2 fC a cycle in vctrl at the low and high taps.
* cp_en low opens the vctrl paths and sends both currents into the dummy node, so the sources keep
* running and the open switches see almost no drain-source voltage. It also holds the nodes between
* the steering and enable gates on the vctrl side at the dummy node, which would otherwise float
* while the pump is off, leak away and put their charge into vctrl at release. The vctrl enable
* gates' own channel charge at release is taken up by hold gates of their size on one side and
* devices of half their size on vctrl on the other, switched against them: the filter then moves by
* 0.15 mV at fast's middle tap 20 ns after cp_en rises, where it moved 0.88 mV without them (hand
* runs of the pump and filter alone). Every switch is a transmission gate: a single nmos on the sink
* side followed its gate at the high tap, and a single pmos on the source side did so at the low tap.
xsw_up_p mp_cas upb up_on vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw_up_n mp_cas up up_on vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw_upen_p up_on cp_enb vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsw_upen_n up_on cp_en vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1
xsw_upd_p mp_cas up up_off vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw_upd_n mp_cas upb up_off vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw_upden_p up_off cp_enb dummy vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsw_upden_n up_off cp_en dummy vss sg13_lv_nmos w=2u l=0.13u ng=1
xsw_upoff mp_cas cp_en dummy vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw_uphold_p up_on cp_en dummy vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsw_uphold_n up_on cp_enb dummy vss sg13_lv_nmos w=2u l=0.13u ng=1
xsw_dn_n mn_cas dn dn_on vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw_dn_p mn_cas dnb dn_on vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw_dnen_n dn_on cp_en vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1
xsw_dnen_p dn_on cp_enb vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsw_dnd_n mn_cas dnb dn_off vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw_dnd_p mn_cas dn dn_off vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw_dnden_n dn_off cp_en dummy vss sg13_lv_nmos w=2u l=0.13u ng=1
xsw_dnden_p dn_off cp_enb dummy vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsw_dnoff mn_cas cp_enb dummy vss sg13_lv_nmos w=1u l=0.13u ng=1
* release charge cancellation on vctrl, half each vctrl enable gate, switched against it
xsw_upcancel_n vctrl cp_enb vctrl vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_upcancel_p vctrl cp_en vctrl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw_dncancel_n vctrl cp_enb vctrl vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_dncancel_p vctrl cp_en vctrl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw_dnhold_n dn_on cp_enb dummy vss sg13_lv_nmos w=2u l=0.13u ng=1
xsw_dnhold_p dn_on cp_en dummy vdd sg13_lv_pmos w=4u l=0.13u ng=1

* dummy buffer input stage
* The buffer's offset moves charge into vctrl at every cycle, so its devices are long for matching.
* The nmos pair's source sits a threshold below vctrl, so at the high tap when hot the pair needs its
* loads' gates well below vdd and a threshold of its own well above weak inversion's: 2u by 1u loads
* and an 8u by 1u pair left it in triode at ff, 1.14 V, 125 C, with the dummy node 18 mV above vctrl.
* The offset now lies within 1.5 mV from 0.29 to 0.7 vdd at the three corners, at ff, 1.14 and
* 1.26 V, 125 C and at ss, 1.14 V, -40 C, and mismatch gives about 2.0 mV rms at slow where the
* former stage gave 2.3 to 3.1 (hand operating points of the pump alone, 21 seeds). The nmos pair
* keeps its former gate area, since a larger one on vctrl lowered the loop's bandwidth at fast.
xba_n1 ba_dn dummy ba_tn vss sg13_lv_nmos w=4u l=2u ng=2
xba_n2 ba_out vctrl ba_tn vss sg13_lv_nmos w=4u l=2u ng=2
xba_nld1 ba_dn ba_dn vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xba_nld2 ba_out ba_dn vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xba_ntail ba_tn nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xba_p1 ba_d1 dummy ba_tp vdd sg13_lv_pmos w=16u l=1u ng=4
xba_p2 ba_d2 vctrl ba_tp vdd sg13_lv_pmos w=16u l=1u ng=4
xba_pd1 ba_d1 ba_d1 vss vss sg13_lv_nmos w=1u l=4u ng=1
xba_pm1 ba_out ba_d1 vss vss sg13_lv_nmos w=1u l=4u ng=1
xba_pd2 ba_d2 ba_d2 vss vss sg13_lv_nmos w=1u l=4u ng=1
xba_pm2 ba_dn ba_d2 vss vss sg13_lv_nmos w=1u l=4u ng=1
xba_ptail ba_tp ibn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* dummy buffer output, sinks 40 uA to cover the largest pump current
* the source runs at the loads' current density, so its gate sits where ba_dn does
xbo_src dummy ba_out vdd vdd sg13_lv_pmos w=48u l=0.5u ng=24
xbo_sink dummy nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=8
* Miller plate with a nulling resistor
* An 18 um plate (0.49 pF) and three 3.5 kOhm units give 72.7 to 88.2 degrees, crossing 18 to 41 MHz,
* over the corners, the taps and trims 0 and 15, least at fast, low tap (bench dummy at each
* corner); a 14 um plate left about 50 degrees at fast with this input stage (hand runs of the
* bench's deck)
xbo_comp ba_out bo_null cap_cmim w=18u l=18u
xbo_null1 bo_null bo_null_a vss rppd w=2u l=27u b=0
xbo_null2 bo_null_a bo_null_b vss rppd w=2u l=27u b=0
xbo_null3 bo_null_b dummy vss rppd w=2u l=27u b=0
* wire estimate
c_dummy dummy vss 10f
* wire estimate
c_ba ba_out vss 5f

* preset control decode
xpd_enp pre_enb pre_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd_enn pre_enb pre_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd_s1p sel1b pre_sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd_s1n sel1b pre_sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd_s0p sel0b pre_sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd_s0n sel0b pre_sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* low tap select, pre_en and not sel1 and not sel0
xlo_p1 low_b pre_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlo_p2 low_b sel1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlo_p3 low_b sel0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlo_n1 low_b pre_en lo_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xlo_n2 lo_a sel1b lo_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xlo_n3 lo_b sel0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlo_ip low low_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlo_in low low_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* middle tap select, pre_en and not sel1 and sel0
xmi_p1 mid_b pre_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi_p2 mid_b sel1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi_p3 mid_b pre_sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi_n1 mid_b pre_en mi_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi_n2 mi_a sel1b mi_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi_n3 mi_b pre_sel0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi_ip mid mid_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmi_in mid mid_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* high tap select, pre_en and sel1
xhi_p1 high_b pre_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhi_p2 high_b pre_sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhi_n1 high_b pre_en hi_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xhi_n2 hi_a pre_sel1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xhi_ip high high_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xhi_in high high_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* wire estimate
c_sel low vss 5f
* wire estimate
c_selm mid vss 5f
* wire estimate
c_selh high vss 5f

* preset ladder, about 3.2 kOhm, switched at both ends
* segment lengths allow for about 35 ohm in the top switch and 20 ohm in the bottom one
xld_top vdd pre_enb ld_top vdd sg13_lv_pmos w=60u l=0.13u ng=12
xld_r3 ld_top tap_high vss rppd w=2u l=7.72u b=0
xld_r2 tap_high tap_mid vss rppd w=2u l=4.36u b=0
xld_r1 tap_mid tap_low vss rppd w=2u l=4.44u b=0
xld_r0 tap_low ld_bot vss rppd w=2u l=6.75u b=0
xld_bot ld_bot pre_en vss vss sg13_lv_nmos w=30u l=0.13u ng=6
* ladder held at the dummy voltage while idle
* the end switches leak at hot corners, and a floating ladder would drive that leakage through the
* off tap switches into vctrl
xld_holdn tap_mid pre_enb dummy vss sg13_lv_nmos w=1u l=0.13u ng=1
xld_holdp tap_mid pre_en dummy vdd sg13_lv_pmos w=1u l=0.13u ng=1
* wire estimate
c_tl tap_low vss 10f
* wire estimate
c_tm tap_mid vss 10f
* wire estimate
c_th tap_high vss 10f

* preset switches, one pair of transmission gates a tap
* each pmos well sits on its tap, so the off switches see no junction bias while the ladder is held at vctrl
* the middle tap switches are the widest, because both devices are weak there at ss, 1.14 V and -40 C
xpl_vn tap_low low vctrl vss sg13_lv_nmos w=10u l=0.13u ng=2
xpl_vp tap_low low_b vctrl tap_low sg13_lv_pmos w=10u l=0.13u ng=2
xpl_cn tap_low low vc1 vss sg13_lv_nmos w=10u l=0.13u ng=2
xpl_cp tap_low low_b vc1 tap_low sg13_lv_pmos w=10u l=0.13u ng=2
xpm_vn tap_mid mid vctrl vss sg13_lv_nmos w=16u l=0.13u ng=4
xpm_vp tap_mid mid_b vctrl tap_mid sg13_lv_pmos w=32u l=0.13u ng=8
xpm_cn tap_mid mid vc1 vss sg13_lv_nmos w=16u l=0.13u ng=4
xpm_cp tap_mid mid_b vc1 tap_mid sg13_lv_pmos w=32u l=0.13u ng=8
xph_vn tap_high high vctrl vss sg13_lv_nmos w=4u l=0.13u ng=1
xph_vp tap_high high_b vctrl tap_high sg13_lv_pmos w=20u l=0.13u ng=4
xph_cn tap_high high vc1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xph_cp tap_high high_b vc1 tap_high sg13_lv_pmos w=20u l=0.13u ng=4

.ends
