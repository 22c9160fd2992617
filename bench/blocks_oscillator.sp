* shoclk oscillator at 600 MHz: a record at 200 steps a cycle, plain or with charge kicks on ring1

* bench/blocks.sh sets the band and the control voltage of 600 MHz, and for the kicked record
* writes the kick source (ikick from 0 into xvco.xring.ring1). The ring starts from its operating
* point as in the tuning deck, and the oscillator has its own supply for its power.

.param band1=1
.param band0=0
.param lock_v=0.6

* supplies
vsupply vdd 0 {vdd}
voscillator oscillator_vdd 0 {vdd}

* control voltage through the pump's output resistance, on the real filter
vtune tune 0 {lock_v}
rtune tune vctrl 1k
xfilter vctrl vc1 0 shoclk_lpf

* controls through 1 kOhm
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 1k
vband0 band0_source 0 {band0*vdd}
rband0 band0_source band0 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* bias with the pump's input diode, oscillator and its load
xbias vdd 0 0 ibp ibn shoclk_bias
xpump_bias ibn ibn vdd vdd sg13_lv_pmos w=4u l=1u
xvco oscillator_vdd 0 vctrl band1 band0 pd ibp clk_vco shoclk_vco
cinputs clk_vco 0 20f

* start kick, 5 fC into ring1
istart 0 xvco.xring.ring1 pwl(0 0 0.1n 0 0.11n 100u 0.15n 100u 0.16n 0)

.option method=trap klu
