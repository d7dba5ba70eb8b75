###############################################################################
# Created by write_sdc
# Wed Dec 23 10:02:24 2026
###############################################################################
current_design pll_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name reference -period 10.0000 [get_ports {reference}]
set_clock_uncertainty -setup 0.2000 reference
set_clock_uncertainty -hold 0.0500 reference
set_propagated_clock [get_clocks {reference}]
create_clock -name fb -period 4.0000 [get_ports {fb}]
set_clock_uncertainty -setup 0.2000 fb
set_clock_uncertainty -hold 0.0500 fb
set_propagated_clock [get_clocks {fb}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
