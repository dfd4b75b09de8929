#------------------------------------------------------------------------------
# testport.sdc - test port timing: tester clock, ports
#------------------------------------------------------------------------------
current_design testport

# ---- clock -------------------------------------------------------------------
set clk_period  100.0   ;# tester at 10 MHz, its fastest
set tester_skew 10.0    ;# tester edge placement, duty cycle, pads
set async_max   10.0    ;# reset and fuses to every flop

create_clock -name tp_clk -period $clk_period [get_ports tp_clk]
set_clock_uncertainty -setup 0.20 [get_clocks tp_clk]
set_clock_uncertainty -hold  0.05 [get_clocks tp_clk]
set_timing_derate     -early 0.95
set_timing_derate     -late  1.05

# ---- ports -------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010 [all_outputs]   ;# switch gates, route across the macro

# Tester: tp_en and tp_data change on the falling edge, half a period
# ahead of the edge that takes them.
set tester_in [get_ports {tp_en tp_data}]
set_input_delay  -clock tp_clk -clock_fall -max  $tester_skew $tester_in
set_input_delay  -clock tp_clk -clock_fall -min -$tester_skew $tester_in

# Analog side: level controls that nothing samples; the whole period.
set_output_delay -clock tp_clk -max 0.0 [all_outputs]
set_output_delay -clock tp_clk -min 0.0 [all_outputs]

# Power-on reset and fuse word are asynchronous to tp_clk: bounded, and no
# clock to hold against.
set async_in [get_ports {rst_n trim_in*}]
set_input_delay  -clock tp_clk 0.0 $async_in
set_max_delay    $async_max -ignore_clock_latency -from $async_in
set_false_path   -hold -from $async_in
