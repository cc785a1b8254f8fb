current_design gmc_digital

set period 20.0
set master_period 10.0

# CLOCKS
# Each master clock is counted on both edges, and mlevel clocks the flop that
# catches its pulses. All three run at most at twice the filter's cutoff.
create_clock -name clk -period $period [get_ports clk]
create_clock -name mclk_a -period $master_period [get_ports mclk_a]
create_clock -name mclk_b -period $master_period [get_ports mclk_b]
create_clock -name mlevel -period $master_period [get_ports mlevel]
set_clock_uncertainty 0.25 [all_clocks]
set_clock_transition 0.2 [all_clocks]

# 5% DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# POWER-DOWN AND LOOP PINS
# pd and loop_on clear the control flops at once, and their release finds
# every next state equal to the clear value, since the sequencer's release
# passes its synchroniser and the tuner stays idle until cal. Recovery and
# removal at these pins are therefore left untimed.
set_input_delay 0 -clock clk [get_ports {pd loop_on}]
set_false_path -from [get_ports {pd loop_on}]
set_input_transition 0.2 [get_ports {pd loop_on}]

# cal passes a two-flop synchroniser
set_input_delay 0 -clock clk [get_ports cal]
set_false_path -from [get_ports cal] -to [get_pins -hierarchical {tuner.cal_sync[0]*/D}]

# STATIC PINS
set_input_delay 0 -clock clk [get_ports {ftrim_pin* qtrim_pin* fadj* qadj*}]
set_input_transition 0.2 [get_ports {ftrim_pin* qtrim_pin* fadj* qadj*}]

# CROSSINGS BETWEEN THE CLOCK AND THE MASTER
# The window enters each edge counter through its own two-flop synchroniser,
# and the caught mlevel pulse enters the clock domain through another.
set_false_path -from [get_clocks clk] -to [get_pins -hierarchical {tuner.*.window_sync[0]*/D}]
set_false_path -from [get_clocks mlevel] -to [get_pins -hierarchical {tuner.level_sync[0]*/D}]

# The clock domain reads the counts 16 cycles after the window has closed and
# 3 cycles after the master has stopped, when no edge moves them.
set_false_path -from [get_cells -hierarchical {tuner.*.count[*}] -to [get_clocks clk]

# OUTPUTS
# The enables and codes drive the analog buffers and ladders, which take them as levels.
set_load 0.02 [all_outputs]
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]

# DESIGN RULES
set_max_fanout 10 [current_design]
