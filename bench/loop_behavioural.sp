* shoclk loop on behavioural blocks with the kit's filter

.include ../spice/shoclk_lpf.sp
.include behavioural/shoclk_vco_behavioural.sp
.include behavioural/shoclk_div_behavioural.sp
.include behavioural/shoclk_pfd_behavioural.sp
.include behavioural/shoclk_cp_behavioural.sp

.param release=100n
.param vpreset=0.6

* supply
vsupply vdd 0 {vdd}

* reference, 1 ns late against the divider's first edge
vreference ref_source 0 pulse(0 {vdd} {release+21n} 50p 50p 9.95n 20n)
rreference ref_source ref 1k

* controls
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rrst rst_source rst 1k
vpreset pre_en_source 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rpreset pre_en_source pre_en 1k
venable cp_en_source 0 pwl(0 0 {release} 0 {release+50p} {vdd})
renable cp_en_source cp_en 1k

* loop
xpfd vdd 0 ref fb rst up upb dn dnb win shoclk_pfd_behavioural
xcp vdd 0 up upb dn dnb cp_en 0 0 0 0 pre_en 0 0 0 vctrl vc1 shoclk_cp_behavioural icp=21u vpreset={vpreset}
xlpf vctrl vc1 0 shoclk_lpf
xvco vdd 0 vctrl 0 0 0 0 clk_vco shoclk_vco_behavioural f0=600e6 kvco=550e6 v0=0.62
xdiv vdd 0 clk_vco 0 0 0 0 0 rst fb shoclk_div_behavioural ratio=12

.option method=trap
.tran 20p 3u
.control
run
set wr_vecnames
set wr_singlescale
wrdata loop_behavioural.data v(ref) v(fb) v(vctrl) v(vc1)
.endc
.end
