current_design haicur_seq

# clock
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# sky130hd has no derated corners of its own
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n run fast}]
# the comparator's last inverter (1 um nMOS, 2 um pMOS) is a little stronger than a kit inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
# each enable drives one or two kit-cell inputs of the drivers (2 to 4.5 fF) and about 10 fF of wire
set_load 0.015 [get_ports {en[*]}]
set_load 0.020 [get_ports {dout dvalid code[*] eoc}]

# controller inputs
# run, fast and rst_n come from the column controller's flops on the same clock, at the earliest a
# kit flop's clock-to-output after the edge. They get a quarter period, because the release of rst_n
# must also reach the falling-edge strobe flop
set_input_delay -clock clk -max [expr {$period / 4}] [get_ports {rst_n run fast}]
set_input_delay -clock clk -min 0.2 [get_ports {rst_n run fast}]

# comparator
# cmp is valid only after the strobe of the falling edge: 3 ns for the strobe to leave this block,
# 1 ns through the strobe buffers and the SR latch, and 10 ns for the latch to regenerate a 1 mV input.
# It then holds until the next strobe, so the logic has what is left of the half period
set_input_delay -clock clk -clock_fall -max 14.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports cmp]

# enables
# every switch of a phase moves from the clock edge, and the drivers and the memories need the rest
# of the phase, so the enables get 3 ns, about a tenth of the period. The drivers have no hold requirement
set enable_budget 3.0
set steering [list]
for {set bit 0} {$bit < 15} {incr bit} { lappend steering "en\[$bit\]" }
set_output_delay -clock clk -max [expr {$period - $enable_budget}] [get_ports $steering]
set_output_delay -clock clk -min 0 [get_ports $steering]

# strobe
# en[15] rises from the falling-edge flop and falls with the compare flop, so each of its edges is
# timed from the clock edge that makes it, within the enables' budget
set_output_delay -clock clk -clock_fall -rise -max [expr {$period - $enable_budget}] [get_ports {en[15]}]
set_output_delay -clock clk -clock_fall -rise -min 0 [get_ports {en[15]}]
set_output_delay -clock clk -fall -max [expr {$period - $enable_budget}] -add_delay [get_ports {en[15]}]
set_output_delay -clock clk -fall -min 0 -add_delay [get_ports {en[15]}]
# compare rises at the start of Cj while the falling-edge flop is still low, so no rising clock
# edge makes the strobe rise
set_false_path -rise_from [get_clocks clk] -rise_to [get_ports {en[15]}]
# the falling-edge flop falls half a period after compare has already taken the strobe low
set_false_path -fall_from [get_clocks clk] -fall_to [get_ports {en[15]}]

# readout
# dout, dvalid, code and eoc are registered on the next rising edge by the column readout, which
# gets half the period for its wire and setup
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {dout dvalid code[*] eoc}]
set_output_delay -clock clk -min 0 [get_ports {dout dvalid code[*] eoc}]
