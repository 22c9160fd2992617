* shoclk detector and pump at lock, on the real filter with the oscillator on vctrl

* The reference and divided clocks come from sources that bench/pump.sh writes (ref_source,
* fb_source). The preset holds vctrl and vc1 on the tap in the operating point and lets go at
* release, with the detector out of reset and the pump on.

* The oscillator is powered down (running = 0) in the charge runs. Its ring would set the time
* step for nothing there, because it draws no direct current from vctrl either way. The lock
* run for the spur has it running on the top band.

.param release=30n
.param pre_sel1=0
.param pre_sel0=1
.param running=1

* supply
vsupply vdd 0 {vdd}

* clocks through 1 kOhm
rreference ref_source ref 1k
rfeedback fb_source fb 1k

* controller pins through 1 kOhm
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rrst rst_source rst 1k
vpre_en pre_en_source 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rpre_en pre_en_source pre_en 1k
vcp_en cp_en_source 0 pwl(0 0 {release} 0 {release+50p} {vdd})
rcp_en cp_en_source cp_en 1k
vpre_sel1 pre_sel1_source 0 {pre_sel1*vdd}
rpre_sel1 pre_sel1_source pre_sel1 1k
vpre_sel0 pre_sel0_source 0 {pre_sel0*vdd}
rpre_sel0 pre_sel0_source pre_sel0 1k
vlow low 0 0
vhigh high 0 {vdd}
rtrim3 low trim3 1k
rtrim2 high trim2 1k
rtrim1 high trim1 1k
rtrim0 low trim0 1k
rband1 high band1 1k
rband0 high band0 1k
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.05n {(1-running)*vdd})
rpd pd_source pd 1k
vbias_pd bias_pd 0 0

* bias, detector, pump, filter and oscillator; the probes carry the pump's charge
xbias vdd 0 bias_pd ibp ibn shoclk_bias
xpfd vdd 0 ref fb rst up upb dn dnb win shoclk_pfd
xcp vdd 0 up upb dn dnb cp_en trim3 trim2 trim1 trim0 pre_en pre_sel1 pre_sel0 ibn pump_ctrl pump_c1 shoclk_cp
vprobe_ctrl pump_ctrl vctrl 0
vprobe_c1 pump_c1 vc1 0
xlpf vctrl vc1 0 shoclk_lpf
xvco vdd 0 vctrl band1 band0 pd ibp clk_vco shoclk_vco
cwin win 0 5f

* clock buffer and divider inputs
cclk_vco clk_vco 0 20f

.option method=trap
