* shoclk_bias start-up on a slow supply ramp, power-down and restart
.include ../spice/shoclk_bias.sp

* supply ramp
vsup vdd 0 pwl(0 0 10u {vdd})

* power-down pulse
vpd pd_source 0 pwl(0 0 25u 0 25.00005u {vdd} 40u {vdd} 40.00005u 0)
rpd pd_source pd 1k

xbias vdd 0 pd ibp ibn shoclk_bias

* ring keep-alive load
vibp ibp ibp_load 0
xload_n ibp_load ibp_load 0 0 sg13_lv_nmos w=2u l=1u

* pump amplifier load
vibn ibn_load ibn 0
xload_p ibn_load ibn_load vdd vdd sg13_lv_pmos w=4u l=1u

* gear, because trap leaves an undamped error in the capacitor currents after the 50 ps pd
* edges (0.8 uA in the supply at typical), which swamps the nA leakage read during power-down
.option method=gear klu
.tran 20n 55u

.control
run

* running, 10 us after the ramp
meas tran ibp_a find i(vibp) at=20u
meas tran ibn_a find i(vibn) at=20u
meas tran supply_a find i(vsup) at=20u
let ibp_ua = ibp_a*1e6
let ibn_ua = ibn_a*1e6
let supply_ua = -supply_a*1e6

* start-up from the beginning of the ramp
let target = 0.9*ibp_a
meas tran startup_s when i(vibp)=$&target rise=1
let startup_us = startup_s*1e6

* powered down
meas tran pd_ibp_a find i(vibp) at=38u
meas tran pd_supply_a find i(vsup) at=38u
let pd_ibp_na = pd_ibp_a*1e9
let pd_supply_na = -pd_supply_a*1e9

* restart after pd falls
meas tran restart_ibp_a find i(vibp) at=55u
let restart_target = 0.9*restart_ibp_a
meas tran restart_s when i(vibp)=$&restart_target rise=1 from=40u
let restart_ibp_ua = restart_ibp_a*1e6
let restart_us = (restart_s-40u)*1e6

echo "ibp_ua = $&ibp_ua"
echo "ibn_ua = $&ibn_ua"
echo "startup_us = $&startup_us"
echo "supply_ua = $&supply_ua"
echo "pd_ibp_na = $&pd_ibp_na"
echo "pd_supply_na = $&pd_supply_na"
echo "restart_ibp_ua = $&restart_ibp_ua"
echo "restart_us = $&restart_us"
.endc
.end
