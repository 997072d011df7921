# krivt_byte on the 100 MHz word clock, with eight receiver word clocks of the same rate
current_design krivt_byte

set clk_period 10.0
set lanes 8

create_clock -name clk -period $clk_period [get_ports clk]
for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name word_clk$lane -period $clk_period [get_ports "word_clk\[$lane\]"]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set clock_ports [get_ports {clk word_clk[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl

set register_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $register_inputs
set_input_delay {*}$outside -min 0.1 $register_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

for {set lane 0} {$lane < $lanes} {incr lane} {
  set outside [at_mean_arrival word_clk$lane]
  set lane_word {}
  for {set bit [expr {16 * $lane}]} {$bit < 16 * ($lane + 1)} {incr bit} {
    lappend lane_word [get_ports "word\[$bit\]"]
  }
  set_input_delay {*}$outside -max 2.0 $lane_word
  set_input_delay {*}$outside -min 0.1 $lane_word
}

# FIFO crossings: Gray pointers through two-register synchronisers, and memory words that the read pointer
# reaches only after the write pointer has crossed. One period bounds them, and hold has no meaning there.
for {set lane 0} {$lane < $lanes} {incr lane} {
  set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks word_clk$lane]
  set_max_delay $clk_period -ignore_clock_latency -from [get_clocks word_clk$lane] -to [get_clocks clk]
  set_false_path -hold -from [get_clocks clk] -to [get_clocks word_clk$lane]
  set_false_path -hold -from [get_clocks word_clk$lane] -to [get_clocks clk]
}
