.subckt shoclk_div_behavioural vdd vss clk_vco ratio3 ratio2 ratio1 ratio0 load rst fb ratio=12

* analog to digital
aclock [clk_vco rst] [clock_digital rst_digital] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)

* held while rst is high
.model gate d_and(rise_delay=1p fall_delay=1p input_load=0)
ainvert rst_digital run_digital invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
arun [clock_digital run_digital] clock_running gate

* divide by ratio
adivide clock_running fb_digital divider
.model divider d_fdiv(div_factor={ratio} high_cycles=4 i_count=0 rise_delay=30p fall_delay=30p)

* digital to analog
aout [fb_digital] [fb] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends shoclk_div_behavioural
