* shoclk oscillator at 600 MHz with the loop's own load: divider at 6, clock buffer and 200 fF

.param band1=1
.param band0=0
.param lock_v=0.6

* supply
vsupply vdd 0 {vdd}

* control voltage through the pump's output resistance, on the real filter
vtune tune 0 {lock_v}
rtune tune vctrl 1k
xfilter vctrl vc1 0 shoclk_lpf

* controls through 1 kOhm
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 1k
vband0 band0_source 0 {band0*vdd}
rband0 band0_source band0 1k
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd 1k
rratio3 low ratio3 1k
rratio2 high ratio2 1k
rratio1 high ratio1 1k
rratio0 low ratio0 1k
rload low load 1k
* rst for the first 2 ns: with rst low from the start the operating point at typical and slow
* found no solution once the divider's capture window came from its stage 1 master
vrst rst_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst rst_source rst 1k
rclk_en high clk_en 1k

* bias with the pump's input diode, oscillator, divider, clock buffer and the tile's clock-tree load
xbias vdd 0 0 ibp ibn shoclk_bias
xpump_bias ibn ibn vdd vdd sg13_lv_pmos w=4u l=1u
xvco vdd 0 vctrl band1 band0 pd ibp clk_vco shoclk_vco
xdiv vdd 0 clk_vco ratio3 ratio2 ratio1 ratio0 load rst fb shoclk_div
xclkbuf vdd 0 clk_vco clk_en clk shoclk_clkbuf
cload clk 0 200f
cfb fb 0 10f
c_clk_vco clk_vco 0 8f

* start kick, 5 fC into ring1
istart 0 xvco.xring.ring1 pwl(0 0 0.1n 0 0.11n 100u 0.15n 100u 0.16n 0)

.option method=trap klu
.control
set wr_vecnames
set wr_singlescale
tran 30p 25n 0 30p
wrdata load.data v(clk_vco) v(clk) v(fb)
.endc
