# slew_encoder constraints, 50 MHz CLK
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Every register is on the falling edge. CLK duty can be 40 to 60%, so the falling
# edge can come 2 ns early or late, and each half-cycle port budget below gives up 2 ns.
set duty_loss 2.0

# Ports
# We assume the detectors' flags change 0.5 to 5 ns after the rising edge at which their
# comparators decide, and that the core drives RESET, OE and EN from its own rising-edge
# registers within the same window. PGOOD and RANGE_3V3 are asynchronous and get the same
# budget. Every input is driven as if by an inv_2.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay -clock clk -max [expr {5.0 + $duty_loss}] $inputs
set_input_delay -clock clk -min 0.5 $inputs

# A code change only adds or removes legs that drive the same way, so the outputs'
# timing is loose, and we ask for the codes 3 ns before the next rising edge. A code bit
# enables two predrivers in each of up to four output stages, about 10 fF a stage, so we
# load every output with 50 fF.
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max [expr {3.0 + $duty_loss}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
