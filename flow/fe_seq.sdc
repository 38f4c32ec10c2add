# fe_seq timing at the benches' 50 MHz clock

current_design fe_seq

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n PD CMP}]
set_load 0.01 $outputs
set_max_transition 1.5 [current_design]

# CMP is latched on the rising CAL_STROBE and read a period later
set_input_delay -clock clk -max 10.0 [get_ports CMP]
set_input_delay -clock clk -min 0.0 [get_ports CMP]
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# The resets arrive with no relation to clk. Their release moves the counter and the SAR only two edges
# later, through the synchroniser, so we bound their delay and drop the removal check.
set_input_delay -clock clk 0.0 [get_ports {rst_n PD}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n PD}]
set_false_path -hold -from [get_ports {rst_n PD}]
