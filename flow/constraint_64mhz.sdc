# Column controller at 64 MHz (2 MS/s), timed on the same routed design

create_clock -name clk -period 15.625 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5 % early and late derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [all_inputs -no_clocks]
set controls [get_ports {rst_n col_phase[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# Port budgets
set_input_delay -clock clk -max 3.0 $controls
set_input_delay -clock clk -min 0.0 $controls
set_output_delay -clock clk -max 6.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# comp answers the strobe rather than the clock, so we time it from a clock
# generated on comp_clk, whose propagated latency carries the strobe register and
# its output path. comp_clk then has no output check of its own, but the comp
# path asks it to arrive earlier than that check would. The budget is the
# latch's strobe-to-COMP delay at ss_cold rounded up: 3.36 ns for 1 mV at 1.0 V
# common mode on the extracted latch (latch_decision in signoff/latch.toml,
# commit 43429ca). The falling-edge sample leaves it half a cycle.
create_generated_clock -name strobe -source [get_ports clk] -divide_by 1 [get_ports comp_clk]
set_input_delay -clock strobe -max 3.5 [get_ports comp]
set_input_delay -clock strobe -min 0.0 [get_ports comp]
