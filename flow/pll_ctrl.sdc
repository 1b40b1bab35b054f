current_design pll_ctrl

# clocks
set reference_period 20.0
set calibration_period 3.8
set divided_period 7.6

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name fcal -period $calibration_period [get_ports fcal]
create_clock -name fdiv -period $divided_period [get_ports fdiv]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
# The flow reads a copy of this file elsewhere, so derate.tcl is found beside the original.
set constraints [expr {[info exists ::env(PLL_CTRL_SDC)] ? $::env(PLL_CTRL_SDC) : [info script]}]
source [file join [file dirname $constraints] derate.tcl]

# drivers and loads
set clock_ports [get_ports {clk fcal fdiv}]
set data_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $clock_ports $data_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ports against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# gray counts into the reference domain
# A sample taken while one Gray bit changes reads either neighbour, which holds only while the
# bits arrive within one counted period. The crossing therefore keeps that bound, with latency
# ignored and no hold check, where asynchronous groups would drop it.
set_max_delay -ignore_clock_latency $calibration_period -from [get_clocks fcal] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fcal] -to [get_clocks clk]
set_max_delay -ignore_clock_latency $divided_period -from [get_clocks fdiv] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk]

# reset into the counted domains
# Only rst_n crosses this way and its release is resynchronised by two counted flops, so it
# is bounded to one reference period without a removal check.
set_max_delay -ignore_clock_latency $reference_period -from [get_clocks clk] -to [get_clocks {fcal fdiv}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {fcal fdiv}]
