# at_mean_arrival, from the sign-off tool
source /opt/signoff/sdc.tcl

# clocks
set pclk_period 10.0
set ref_period 20.0
# The divider runs at 6 in the band search, and must count to 1.2 times the ring's highest: the
# earlier ring's 1.34 GHz is kept over the present 1.12 GHz at fast, 1.2 x 1.34 GHz / 6.
set fb_period 3.73

create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# 10 fF
set_load 0.01 [all_outputs]

# ports: 30% of the period outside, counted from the mean clock arrival at the registers
set outside_share 0.3

# APB
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pslverr pready irq pd lock}]
set outside [at_mean_arrival pclk]
set_input_delay {*}$outside -max [expr {$outside_share * $pclk_period}] $apb_inputs
set_input_delay {*}$outside -min 0.0 $apb_inputs
set_output_delay {*}$outside -max [expr {$outside_share * $pclk_period}] $apb_outputs
set_output_delay {*}$outside -min 0.0 $apb_outputs

# detector window and analog controls
set reference_inputs [get_ports win]
set reference_outputs [get_ports {band[*] trim[*] ratio[*] load pre_en pre_sel[*] clk_en}]
set outside [at_mean_arrival ref]
set_input_delay {*}$outside -max [expr {$outside_share * $ref_period}] $reference_inputs
set_input_delay {*}$outside -min 0.0 $reference_inputs
set_output_delay {*}$outside -max [expr {$outside_share * $ref_period}] $reference_outputs
set_output_delay {*}$outside -min 0.0 $reference_outputs

# rst and cp_en follow the missing-reference detector at once, so they take fb's budget
set feedback_outputs [get_ports {rst cp_en}]
set outside [at_mean_arrival fb]
set_output_delay {*}$outside -max [expr {$outside_share * $fb_period}] $feedback_outputs
set_output_delay {*}$outside -min 0.0 $feedback_outputs

# Crossings (doc/controller.md): each path between clocks is bounded by a period of the faster
# clock, without the clocks' latencies, and has no hold check.

# pclk and ref: two-flop synchronisers of levels and request toggles, the ratio and margin held
# still while their toggle crosses, the status word's four-phase handshake with its held word
set_max_delay $pclk_period -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks ref]
set_max_delay $pclk_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks pclk]

# fb out: the edge count in Gray code, so its bits must land within one fb period, and the
# missing-reference level into two-flop synchronisers on ref and pclk
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks {ref pclk}]
set_false_path -hold -from [get_clocks fb] -to [get_clocks {ref pclk}]

# fb in: the reference count in Gray code, the pump's clear of the missing-reference detector
# released by a synchroniser, and enable and the sequencer's levels gating rst and cp_en
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks {ref pclk}] -to [get_clocks fb]
set_false_path -hold -from [get_clocks {ref pclk}] -to [get_clocks fb]

# presetn's release into the ref and fb reset synchronisers, which assert at once and release
# two edges later: a pclk period, as for the rest of the APB inputs
set_max_delay $pclk_period -ignore_clock_latency -from [get_ports presetn] -to [get_clocks {ref fb}]
