# SAR controller constraints

current_design sar_logic

# Define the 30 MHz clock
create_clock -name clk -period 33.333 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Model the drivers and loads
# clk comes from the converter's clkbuf_4, comp from the comparator's SR
# latch, and each output drives a switch driver and about 6 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {comp rst_n}]
set_load 0.02 [all_outputs]

# Bound the comparator decision
# comp is strobed at the falling edge and settles within 8 ns of it, which
# leaves 8.7 ns before the rising edge that registers it.
set_input_delay -clock clk -clock_fall -max 8.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports comp]

# Time the reset from the column controller
set_input_delay -clock clk -max 10.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Budget the switch enables and result
# The array needs 12 ns of the 16.7 ns clk-high phase to settle, so every
# enable must reach its switch driver within 4 ns of the rising edge.
set_output_delay -clock clk -max 29.333 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Budget the top-plate release
# top_en falls half a cycle after the falling-edge flop launches it and must
# be settled 2 ns before the rising edge moves the bottom plates. Its
# rise-edge paths get the same 2 ns budget, which is loose for them.
set_output_delay -clock clk -max 2.0 [get_ports top_en]
