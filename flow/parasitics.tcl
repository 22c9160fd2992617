# the platform's wire RC, which this file replaces in every stage
source $::env(PLATFORM_DIR)/setRC.tcl

# constraint.sdc's derate again: the flow's write_sdc drops it between stages
set_timing_derate -early 0.95
set_timing_derate -late 1.05
