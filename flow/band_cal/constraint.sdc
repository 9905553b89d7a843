current_design band_cal

# CLOCKS
create_clock -name ref_clk -period 62.5 [get_ports ref_clk]
create_clock -name div_clk -period $::env(DIV_CLK_PERIOD_NS) [get_ports div_clk]

# The gate enters div_clk through two flops, and the count is read only after
# it has been static for several reference cycles, so no path between the
# two clocks is timed.
set_clock_groups -asynchronous -group ref_clk -group div_clk

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# rst_n only clears the reset synchronisers, whose second stage takes up its
# release, so it is not timed against either clock.
set_false_path -from [get_ports rst_n]

# target is held static for the whole calibration and is read once per code.
set_false_path -from [get_ports {target[*]}]

set_output_delay 12.5 -clock ref_clk [get_ports {band[*] done fail}]
