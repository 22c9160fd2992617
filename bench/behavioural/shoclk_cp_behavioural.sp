.subckt shoclk_cp_behavioural vdd vss up upb dn dnb cp_en trim3 trim2 trim1 trim0 pre_en pre_sel1 pre_sel0 ibn vctrl vc1 icp=21u vpreset=0.6

* pump
bpump vss vctrl i = {icp}*(v(up) - v(dn))/v(vdd)*(v(cp_en) > v(vdd)/2 ? 1 : 0)

* preset, 1 kOhm to one tap
bpreset vctrl vss i = (v(pre_en) > v(vdd)/2 ? (v(vctrl) - {vpreset})/1k : 0)
bpreset1 vc1 vss i = (v(pre_en) > v(vdd)/2 ? (v(vc1) - {vpreset})/1k : 0)
.ends shoclk_cp_behavioural
