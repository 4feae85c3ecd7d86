# Trim decoder constraints

current_design trim_decode

# Time the trim word against a 100 ns virtual clock. The word is written once by the radio's control
# logic and then held, and the core needs microseconds to follow a new code, so a 10 MHz register
# clock bounds how fast the word can ever change.
set period 100.0
create_clock -name trim_clock -period $period

# budgets at the pins
set_input_delay -max [expr {0.4 * $period}] -clock trim_clock [all_inputs]
set_input_delay -min 0 -clock trim_clock [all_inputs]
set_output_delay -max [expr {0.4 * $period}] -clock trim_clock [all_outputs]
set_output_delay -min 0 -clock trim_clock [all_outputs]

# Load each select with the gates of one trim slice (about 2.8 um2 of thin oxide) and its wire.
set_load 0.03 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
