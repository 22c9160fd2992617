* shoclk oscillator gain on the top band around a tap, for the pump bench's spur

.param fraction=0.48
.param offset=0

* supply
vsupply vdd 0 {vdd}

* control voltage through the pump's output resistance
vtune tune 0 {fraction*vdd+offset}
rtune tune vctrl 1k
ctune vctrl 0 1p

* controls through 1 kOhm
vhigh high 0 {vdd}
rband1 high band1 1k
rband0 high band0 1k
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rpd pd_source pd 1k
vbias_pd bias_pd 0 0

* bias and oscillator, loaded as in the pump bench
xbias vdd 0 bias_pd ibp ibn shoclk_bias
xpump_bias ibn ibn vdd vdd sg13_lv_pmos w=4u l=1u
xvco vdd 0 vctrl band1 band0 pd ibp clk_vco shoclk_vco
cclk_vco clk_vco 0 20f

.option method=trap klu
.control
set wr_vecnames
set wr_singlescale
alterparam offset = -0.02
reset
tran 20p 30n
rusage all
wrdata gain_below.data v(clk_vco)
alterparam offset = 0.02
reset
tran 20p 30n
rusage all
wrdata gain_above.data v(clk_vco)
.endc
