pulse and supply current for the measurement tests
* 500 MHz, 50 ps edges, 1.05 ns between the mid-swing crossings, 1.2 mA from vdd
vclock clk 0 pulse(0 1.2 0 50p 50p 1n 2n)
rclock clk 0 1k
vdd vdd 0 1.2
rload vdd 0 1k
.tran 100p 8.2n
.control
run
set wr_vecnames
set wr_singlescale
wrdata ngspice_pulse.txt v(clk) i(vdd)
.endc
.end
