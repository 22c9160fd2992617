.subckt shoclk_vco_behavioural vdd vss vctrl band1 band0 pd ibp clk_vco f0=600e6 kvco=550e6 v0=0.6

* phase in cycles
bphase vss phase i = (time > 0 ? {f0} + {kvco}*(v(vctrl)-{v0}) : 0)
cphase phase vss 1
rphase phase vss 1e12

* square output
bout clk_vco vss v = v(vdd)/2*(1 + tanh(8*sin(2*3.14159265*v(phase))))
.ends shoclk_vco_behavioural
