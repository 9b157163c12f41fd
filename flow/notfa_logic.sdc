current_design notfa_logic

# CLOCK
create_clock -name clk -period 10.0 -waveform {0 5} [get_ports clk]
set_input_transition 0.1 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CORE OUTPUTS
# The squarers settle within the high phase, from the rising edge up to 4 ns after it, and
# the latches borrow that time up to their closing edge. nand2_1 stands in for the squarer,
# whose own pull-up is weaker, so its slow edge is part of the 4 ns.
set core_outputs [get_ports {t1 t2 t3 t4 t5 t6 t7}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y $core_outputs
set_input_delay -clock clk -max 4.0 $core_outputs
set_input_delay -clock clk -min 0.0 $core_outputs

# CONTROLLER FLIP-FLOP
# The controller takes the code at the next rising edge, with 2 ns left for its wire and
# setup. The code starts to move at the rising edge that opens the latches, the same edge
# at which the controller takes the previous code, so hold is checked there, and -0.1 ns
# stands for the flip-flop's hold time.
set code [get_ports {b2 b1 b0}]
set_load 0.005 $code ;# a dfxtp_1 D pin and its wire
set_output_delay -clock clk -max 2.0 $code
set_output_delay -clock clk -min -0.1 $code
