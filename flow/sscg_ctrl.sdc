# Constraints of sscg_ctrl, for the flow and for the slack at each corner

set ref_period 8.0
# div_clk is f_vco / N. Modulus 16 in the fastest band at fast (5.2 GHz) gives 3.1 ns.
set div_period 3.0
# mon_clk is f_vco / 32, at most 185 MHz at the divider chain's top
set mon_period 5.4
set port_budget 2.0

# clocks
create_clock -name ref_clk -period $ref_period [get_ports clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
create_clock -name mon_clk -period $mon_period [get_ports mon_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*] vtune_hi vtune_lo}]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets count from the mean clock arrival at the registers. Before the
# tree is built this is plain -clock ref_clk; the flow reads this file again
# after clock tree synthesis, when a register's clock pin becomes the reference.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Gray counts from div_clk and mon_clk into their synchronisers on ref_clk. The
# bound of one source period keeps the skew between the bits under one count,
# and hold is not checked across the crossing.
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] $div_period
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency -from [get_clocks mon_clk] -to [get_clocks ref_clk] $mon_period
set_false_path -hold -from [get_clocks mon_clk] -to [get_clocks ref_clk]

# rst_n is released with no relation to div_clk or mon_clk. Their counters are
# read only as differences, so a count lost at the release does no harm.
set_false_path -from [get_ports rst_n] -to [get_clocks {div_clk mon_clk}]
