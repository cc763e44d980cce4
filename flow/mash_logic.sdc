# Timing constraints of mash_logic at its fastest clock, 10 MHz

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# drivers and loads
set inputs [get_ports {reset_n y1_0 y1_1 y2_0 y2_1 y2_2 y2_3}]
set outputs [get_ports {modulator_reset word[*] word_valid over_range}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 $outputs

# comparator codes, valid from 15 ns after clk falls until the next fall
set codes [get_ports {y1_0 y1_1 y2_0 y2_1 y2_2 y2_3}]
set_input_delay -clock clk -clock_fall -max 15.0 $codes
set_input_delay -clock clk -clock_fall -min 0.0 $codes

# reset_n is asynchronous and only reaches the synchroniser, whose second
# stage takes care of metastability; its delay is bounded, not timed to clk
set_input_delay -clock clk -max 0.0 [get_ports reset_n]
set_input_delay -clock clk -min 0.0 [get_ports reset_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# modulator_reset must settle before ph1 starts, 10 ns after clk rises
set_output_delay -clock clk -max [expr {$period - 10.0}] [get_ports modulator_reset]
set_output_delay -clock clk -min 0.0 [get_ports modulator_reset]

# words go to a receiver clocked by the same rising edge, which takes half
# the period for its wiring and needs 0.5 ns of hold
set words [get_ports {word[*] word_valid over_range}]
set_output_delay -clock clk -max [expr {$period / 2}] $words
set_output_delay -clock clk -min -0.5 $words

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
