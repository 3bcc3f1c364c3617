# Column logic constraints

source /opt/signoff/sdc.tcl

# Clock, 4 MHz, both edges in use
set period 250.0
set half_period [expr {$period / 2}]
create_clock -name clk -period $period [get_ports clk]

# Gated search clock
# The search registers sit behind the clock gate, so each port group is timed against the mean
# arrival at the registers that launch or capture it, and the phases are not held back by the
# gate's delay.
create_generated_clock -name search_clock -source [get_ports clk] -divide_by 1 \
  [get_pins search_gate/GCLK]
set_clock_uncertainty -setup 0.2 [get_clocks {clk search_clock}]
set_clock_uncertainty -hold 0.1 [get_clocks {clk search_clock}]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port groups
set sampled [get_ports {dout cal_bypass code_in[*]}]
set phases [get_ports {stage_reset[*] stage_precharge[*] stage_release[*] stage_freeze[*] stage_short[*] \
  strobe input_hold trim_step}]
set search [get_ports {trim[*] cal_busy cal_done half}]

# Inputs on the rising edge
# The comparator's decision settles at most 300 ns after half-tick 0, which is 50 ns after the
# rising edge that starts half-tick 2. code_in and cal_bypass get the same budget.
set input_budget 50.0
set outside [at_mean_arrival clk]
set search_outside [at_mean_arrival search_clock]
set_input_delay {*}$search_outside -max $input_budget $sampled
set_input_delay {*}$search_outside -min 0.0 $sampled

# Outputs
# The phases change on both edges and must settle within 20 ns of each. The search outputs change
# on the gated rising edge or with code_in and cal_bypass, and the trim code is first used three
# half-ticks later, so they are checked against the rising edge alone with the same output delay.
set output_settle 20.0
set output_budget [expr {$half_period - $output_settle}]
set_output_delay {*}$outside -max $output_budget $phases
set_output_delay {*}$outside -min 0.0 $phases
set_output_delay {*}$outside -clock_fall -add_delay -max $output_budget $phases
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $phases
set_output_delay {*}$search_outside -max $output_budget $search
set_output_delay {*}$search_outside -min 0.0 $search

# Asynchronous reset
set_input_delay {*}$outside 0.0 [get_ports rst_n]
# rst_n is asserted at any time and released through the two-register synchronizer, so it keeps
# a 20 ns bound in place of recovery and removal checks.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
