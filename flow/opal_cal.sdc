current_design opal_cal

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# cmp comes through a buf_4 of the analog interface, and the bench's inputs are given the same
# driver. Each output drives a buf_4 there, and strobe an inv_4 of 9 fF, with some wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_load 0.012 [get_ports strobe]

# INPUTS
# en and rst_n come from the bench, clocked by the same 20 MHz clock.
set_input_delay -max 10.0 -clock clk [get_ports {en rst_n}]
set_input_delay -min 1.0 -clock clk [get_ports {en rst_n}]

# The comparator is strobed from the falling edge and its latch holds the decision past the
# next rising edge, so cmp is timed from the falling edge. Its latch is given 20 ns of the
# 25 ns half period to regenerate.
set_input_delay -max 20.0 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 2.0 -clock clk -clock_fall [get_ports cmp]

# OUTPUTS
set_output_delay -max 5.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# SENSING CHAIN ENABLE
# sense is a gate of en with no flop between them, so the path is timed as one 20 MHz cycle
# from the radio's flop to the chain. en keeps its 10 ns input delay and the chain's enable
# buffer and wire get 15 ns, which leaves 25 ns for the gate. The chain's 150 ns wake is met by
# the lead-in clock, not by this path.
set_output_delay -max 15.0 -clock clk [get_ports sense]
set_output_delay -min 0.0 -clock clk [get_ports sense]
