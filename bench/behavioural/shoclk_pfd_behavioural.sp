.subckt shoclk_pfd_behavioural vdd vss ref fb rst up upb dn dnb win

* inputs
ainputs [ref fb] [ref_digital fb_digital] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
ahigh high_digital tie_high
.model tie_high d_pullup
alow low_digital tie_low
.model tie_low d_pulldown

* two flip-flops and the reset and
aup high_digital ref_digital low_digital reset_digital up_digital upb_digital flop
adn high_digital fb_digital low_digital reset_digital dn_digital dnb_digital flop
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
areset [up_digital dn_digital] reset_digital reset_and
.model reset_and d_and(rise_delay=150p fall_delay=30p)

* outputs
aoutputs [up_digital upb_digital dn_digital dnb_digital] [up upb dn dnb] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
rwin win vdd 1k
.ends shoclk_pfd_behavioural
