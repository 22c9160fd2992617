* shoclk loop on transistors, from a preset band and control voltage with a reference phase error

* The preset is applied as the controller does it: pre_en holds vctrl and vc1 on a ladder tap
* (the operating point starts there), cp_en holds the pump off and rst holds the detector and
* divider. At release all three let go together, and the first reference edge comes 21 ns
* later, 1 ns after the divider's first edge would come at exactly N times 50 MHz.

.param release=100n
.param band1=1
.param band0=0
.param pre_sel1=0
.param pre_sel0=1
.param trim3=0
.param trim2=1
.param trim1=1
.param trim0=0
.param ratio3=1
.param ratio2=1
.param ratio1=0
.param ratio0=0

* supply
vsupply vdd 0 {vdd}

* reference, 50 MHz with 50 ps edges
vreference ref_source 0 pulse(0 {vdd} {release+21n} 50p 50p 9.95n 20n)
rreference ref_source ref 1k

* controller pins through 1 kOhm
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rpd pd_source pd 1k
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rrst rst_source rst 1k
vpre_en pre_en_source 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rpre_en pre_en_source pre_en 1k
vcp_en cp_en_source 0 pwl(0 0 {release} 0 {release+50p} {vdd})
rcp_en cp_en_source cp_en 1k
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 1k
vband0 band0_source 0 {band0*vdd}
rband0 band0_source band0 1k
vpre_sel1 pre_sel1_source 0 {pre_sel1*vdd}
rpre_sel1 pre_sel1_source pre_sel1 1k
vpre_sel0 pre_sel0_source 0 {pre_sel0*vdd}
rpre_sel0 pre_sel0_source pre_sel0 1k
vtrim3 trim3_source 0 {trim3*vdd}
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 {trim2*vdd}
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 {trim1*vdd}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {trim0*vdd}
rtrim0 trim0_source trim0 1k
vratio3 ratio3_source 0 {ratio3*vdd}
rratio3 ratio3_source ratio3 1k
vratio2 ratio2_source 0 {ratio2*vdd}
rratio2 ratio2_source ratio2 1k
vratio1 ratio1_source 0 {ratio1*vdd}
rratio1 ratio1_source ratio1 1k
vratio0 ratio0_source 0 {ratio0*vdd}
rratio0 ratio0_source ratio0 1k
vload load_source 0 0
rload load_source load 1k
vclk_en clk_en_source 0 {vdd}
rclk_en clk_en_source clk_en 1k

* the whole loop and the tile's clock-tree load
xcore vdd 0 ref pd rst cp_en trim3 trim2 trim1 trim0 pre_en pre_sel1 pre_sel0
+ band1 band0 ratio3 ratio2 ratio1 ratio0 load clk_en clk fb win shoclk_core
cload clk 0 200f
cwin win 0 5f

.option method=trap
.tran 33p 2.3u 0 33p
.control
save v(ref) v(fb) v(clk) v(xcore.vctrl) v(xcore.vc1) i(vsupply)
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata loop.data v(ref) v(fb) v(xcore.vctrl) v(xcore.vc1) i(vsupply)
.endc
