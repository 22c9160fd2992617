* extracted ring on a slow current ramp into nsum, up and then down

* the script adds the current ramp iramp into nsum, and stop_time and step_max in s

vsupply vdd 0 {vdd}

* pd falls at 0.5 ns; pdb from a source stands in for the converter's inverter
vpd pd 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vpdb pdb 0 pwl(0 0 0.5n 0 0.55n {vdd})

* converter held in power-down
* Its legs, kick capacitors and keep-alive stay on nsum and psum as capacitance and carry no
* current, since power-down holds every leg gate at vdd.
vconverter_pd converter_pd 0 {vdd}
xvtoi vdd 0 0 converter_pd converter_ibp 0 0 converter_pdb nsum psum shoclk_vtoi
c_nsum nsum 0 5f

* ring, buffer and the tile's clock-tree load, as in the ring bench
xring vdd 0 pd pdb nsum psum clk_vco shoclk_ring
xbuffer vdd 0 clk_vco vdd clk shoclk_clkbuf
cdivider clk_vco 0 10f
cload clk 0 200f

* 1 pA a volt from every node, as in the pump bench, against a time step too small at nsum
.option method=trap klu rshunt=1e12
.csparam stop_value={stop_time}
.csparam step_value={step_max}
.control
set wr_vecnames
set wr_singlescale
save v(clk_vco) v(xring.ring3)
tran $&step_value $&stop_value 0 $&step_value
wrdata ring_ramp.data v(clk_vco) v(xring.ring3)
.endc
