.subckt shoclk_clkbuf vdd vss clk_vco clk_en clk

* glitch-free gate, latch transparent while clk_vco is low
xgate gated clk_vco clk_en vdd vss sg13g2_lgcp_1

* tapered chain, about 3.5 a stage, minimum length for edge rate
xc1_p c1 gated vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xc1_n c1 gated vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc2_p c2 c1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xc2_n c2 c1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xc3_p c3 c2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xc3_n c3 c2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xc4_p clk c3 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
xc4_n clk c3 vss vss sg13_lv_nmos w=40u l=0.13u ng=16

* wire estimate
cw_gated gated vss 1f
cw_c1 c1 vss 1f
cw_c2 c2 vss 2f
cw_c3 c3 vss 3f

.ends
