.subckt shoclk_vco vdd vss vctrl band1 band0 pd ibp clk_vco

* converter and legs, then the drawn ring
xvtoi vdd vss vctrl pd ibp band1 band0 pdb nsum psum shoclk_vtoi
xring vdd vss pd pdb nsum psum clk_vco shoclk_ring

* wire estimates between the two
c_nsum nsum vss 5f
c_pdb pdb vss 2f
.ends shoclk_vco

.subckt shoclk_core vdd vss ref pd rst cp_en trim3 trim2 trim1 trim0 pre_en pre_sel1 pre_sel0
+ band1 band0 ratio3 ratio2 ratio1 ratio0 load clk_en clk fb win

* bias
xbias vdd vss pd ibp ibn shoclk_bias

* detector, pump and filter
xpfd vdd vss ref fb rst up upb dn dnb win shoclk_pfd
xcp vdd vss up upb dn dnb cp_en trim3 trim2 trim1 trim0 pre_en pre_sel1 pre_sel0 ibn vctrl vc1 shoclk_cp
xlpf vctrl vc1 vss shoclk_lpf

* oscillator, divider and clock buffer
xvco vdd vss vctrl band1 band0 pd ibp clk_vco shoclk_vco
xdiv vdd vss clk_vco ratio3 ratio2 ratio1 ratio0 load rst fb shoclk_div
xclkbuf vdd vss clk_vco clk_en clk shoclk_clkbuf

* wire estimates between blocks
c_up up vss 3f
c_upb upb vss 3f
c_dn dn vss 3f
c_dnb dnb vss 3f
c_ibp ibp vss 10f
c_ibn ibn vss 10f
c_clk_vco clk_vco vss 8f
c_fb fb vss 8f
.ends shoclk_core
