###############################################################################
# Created by write_sdc
###############################################################################
current_design haicur_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 31.2500 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_false_path\
    -rise_from [get_clocks {clk}]\
    -rise_to [get_ports {en[15]}]
set_false_path\
    -fall_from [get_clocks {clk}]\
    -fall_to [get_ports {en[15]}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9000
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
