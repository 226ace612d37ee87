current_design ikabin_logic

# clocks
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# compclk leaves through an and gate of clk and the evaluate register; the clock is
# taken through the gate alone, never through the register
create_generated_clock -name compclk -source [get_ports clk] -combinational [get_ports compclk]

# boundary cells of ikabin_core
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports {compp compn}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_load 0.01 [all_outputs]

# decision path from compclk through the comparator and the nor latch (design review C1).
# The delay counts from the compclk clock at its port, so the tree and gate up to the port
# are inside it. The maximum is the comparator's 10 ns decision of the specification plus
# the whole 2 ns of the clock-edge-to-comparator-clock budget, which also covers the boundary
# buffer and the latch. The latch holds the decision while the comparator resets on the
# falling edge, so compp and compn change only after compclk rises, and the minimum is zero.
# A -reference_pin at the compclk port left these paths untimed in this OpenSTA.
set_input_delay -clock compclk -max 12.0 [get_ports {compp compn}]
set_input_delay -clock compclk -min 0.0 [get_ports {compp compn}]

# rst_n comes from the chip without a clock, and reset_sync retimes its release,
# so no path from the port is timed
set_false_path -from [get_ports rst_n]

# the drivers must switch within 2.25 ns of the falling edge, so the DAC keeps its
# 29 ns of settling before the next rising edge (architecture, Budgets)
set_output_delay -clock clk -max 29.0 [get_ports {sample swp_b[*] swn_b[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {sample swp_b[*] swn_b[*]}]

# code and flags go to the chip's core, which takes them on the next rising edge;
# a fifth of the cycle is left to it
set_output_delay -clock clk -max 12.5 [get_ports {code[*] code_valid cal_done cal_error}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] code_valid cal_done cal_error}]
