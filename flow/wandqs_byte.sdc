source $::env(SIGNOFF_SDC_HELPERS)

set word_period   10.0
set strobe_period 5.0
set strobe_lag    0.8    ;# clk_div_late at its port after clk_div at the deserialiser
set deser_cq      {0.1 0.3}
set gate_pulse    0.4
set gate_to_strobe 1.0   ;# gate pulse end to the first divided-strobe edge, least
set port_budget   {0.1 2.0}
set crossing      $strobe_period

# CLOCKS
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_div_late -period $strobe_period \
  -waveform [list $strobe_lag [expr {$strobe_lag + $strobe_period / 2}]] [get_ports clk_div_late]

# The deserialiser's parallel register launches deser_q on clk_div, which never enters the logic.
create_clock -name clk_div -period $strobe_period

# The gate-open pulse clears the widen's half-word and may clock a register of its own, so it is
# a clock too and every path from it is timed.
create_clock -name gate_open -period $strobe_period -waveform [list 0 $gate_pulse] [get_ports gate_open]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk_word clk_div_late gate_open}]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
set controller [get_ports {read_cmd refresh_window read_pop reg_address* reg_write_data* reg_write reg_read}]
set outside [at_mean_arrival clk_word]
set_input_delay {*}$outside -min [lindex $port_budget 0] $controller
set_input_delay {*}$outside -max [lindex $port_budget 1] $controller
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -max [lindex $port_budget 1] [all_outputs]

# Source synchronous, so deser_q is timed against the clock that launched it.
set_input_delay -clock clk_div -min [lindex $deser_cq 0] [get_ports deser_q*]
set_input_delay -clock clk_div -max [lindex $deser_cq 1] [get_ports deser_q*]

# ASYNCHRONOUS INPUTS
set asynchronous [get_ports {late pre rst_n}]
set_input_delay -clock clk_word 0.0 $asynchronous

# The phase comparator, the preamble sample and the reset change at any time and are
# synchronised inside, so they keep a bound on their spread and no hold check.
set_max_delay $crossing -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# CROSSINGS
# The FIFO's Gray pointers and the quasi-static enables cross between the word clock and the
# divided strobe, so each bit must arrive within one strobe period and hold is not checked.
set_max_delay $crossing -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_div_late]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks clk_div_late] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clk_div_late]
set_false_path -hold -from [get_clocks clk_div_late] -to [get_clocks clk_word]

# A FIFO word is read no sooner than two word-clock edges after its write, once its pointer has
# passed the synchroniser, so the paths from the memory get one word period.
set memory [get_cells -quiet fifo.memory*]
if {[llength $memory]} {
  set_max_delay $word_period -ignore_clock_latency -from $memory -to [get_clocks clk_word]
}

# What the gate pulse clears or loads must settle before the first divided-strobe edge, and it
# comes while the strobe is stopped, so hold is not checked.
set_max_delay $gate_to_strobe -ignore_clock_latency -from [get_clocks gate_open] -to [get_clocks clk_div_late]
set_false_path -hold -from [get_clocks gate_open]

# The write enable latched on the gate pulse is first used on the edge that completes a word, the
# second divided-strobe edge after the gate opens, so it has one strobe period more.
set latched [get_cells -quiet widen.enable_sync.*]
if {[llength $latched]} {
  set_max_delay [expr {$gate_to_strobe + $strobe_period}] -ignore_clock_latency -from $latched \
    -to [get_clocks clk_div_late]
}

# A register on the gate pulse latches a level from the word clock, or is cleared from it, while
# the strobe is stopped.
if {[llength [all_registers -clock gate_open -clock_pins]]} {
  set_max_delay $crossing -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks gate_open]
  set_false_path -hold -from [get_clocks clk_word] -to [get_clocks gate_open]
}
