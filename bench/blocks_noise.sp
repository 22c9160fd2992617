* shoclk oscillator noise sources at 600 MHz: ring devices at bias points of the cycle, and the converter

* The ring's nodes are forced by sources (vforce1 to vforce3) to the voltages that a plain
* record shows at each bias point, and the noise current that stage 1 drives into ring1 is read
* through hprobe, with each device's share, which bench/blocks.sh sums by stage 1's devices.
* psum and nsum are held through 1 mOhm for the ring's points, so the mirrors' noise stays out
* of them, and let go through 1 TOhm for the converter's point. The converter is read at vctrl
* through emix, which weighs nsum and psum by their gains from vctrl. An idle pump
* and the filter sit on vctrl for C2 and R1. bench/blocks.sh writes the control section.

.param band1=1
.param band0=0
.param lock_v=0.6

* supply
vsupply vdd 0 {vdd}

* control voltage, held, and the filter with the idle pump
vcontrol vctrl 0 dc {lock_v} ac 0
vfilter vc1 0 dc {lock_v} ac 0
xfilter vctrl vc1 0 shoclk_lpf
vlow low 0 0
vhigh high 0 {vdd}
rup low up 1k
rupb high upb 1k
rdn low dn 1k
rdnb high dnb 1k
rcp_en high cp_en 1k
rtrim3 low trim3 1k
rtrim2 high trim2 1k
rtrim1 high trim1 1k
rtrim0 low trim0 1k
rpre_en low pre_en 1k
rpre_sel1 low pre_sel1 1k
rpre_sel0 low pre_sel0 1k
xbias_pump vdd 0 0 ibp_pump ibn_pump shoclk_bias
xidle vdd 0 up upb dn dnb cp_en trim3 trim2 trim1 trim0 pre_en pre_sel1 pre_sel0 ibn_pump vctrl vc1 shoclk_cp

* controls through 1 kOhm
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 1k
vband0 band0_source 0 {band0*vdd}
rband0 band0_source band0 1k
rpd low pd 1k

* bias and oscillator
xbias vdd 0 0 ibp ibn shoclk_bias
xpump_bias ibn ibn vdd vdd sg13_lv_pmos w=4u l=1u
xvco vdd 0 vctrl band1 band0 pd ibp clk_vco shoclk_vco
cinputs clk_vco 0 20f

* ring nodes forced, stage 1's current read
vforce1 force1 0 {vdd/2}
vsense1 force1 xvco.xring.ring1 0
vforce2 xvco.xring.ring2 0 {vdd/2}
vforce3 xvco.xring.ring3 0 {vdd/2}
hprobe probe 0 vsense1 1

* mirror gates held or let go
vhold_n hold_n 0 {vdd/2}
rhold_n hold_n xvco.nsum 1e-3
vhold_p hold_p 0 {vdd/2}
rhold_p hold_p xvco.psum 1e-3

* converter output referred to vctrl
emix_n mix_n 0 xvco.nsum 0 1
emix_p mix mix_n xvco.psum 0 1

* input of the ring's noise runs, whose gain is not used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

.csparam vdd_value={vdd}
