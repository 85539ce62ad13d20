current_design offset_search

# CLOCK
create_clock -name clk -period 100 [get_ports clk]

# The strobe is clk gated by a falling-edge enable and clocks the comparator
# latch, so it is declared as a clock at its pin and the code is timed against
# that edge rather than against clk.
create_generated_clock -name strobe -source [get_ports clk] -combinational [get_ports strobe]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# STROBE GATE
# OpenSTA infers no gating check on a plain AND gate, so the enable is held to
# the clock at the gate by data checks: it must settle before clk rises there
# and must not move until clk has fallen, or the strobe would glitch.
set strobe_gates {}
foreach cell [get_fanin -to [get_ports strobe] -flat -only_cells] {
  if {[string match sg13g2_and2_* [get_property $cell ref_name]]} {
    lappend strobe_gates $cell
  }
}
if {[llength $strobe_gates] != 1} {
  error "expected one AND gate ahead of strobe, found [llength $strobe_gates]"
}
set gate_clock {}
set gate_enable {}
foreach pin [get_pins -of_objects [lindex $strobe_gates 0] -filter "direction == input"] {
  if {[llength [get_property $pin clocks]]} {
    lappend gate_clock $pin
  } else {
    lappend gate_enable $pin
  }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
  error "cannot tell the clock and enable pins of the strobe gate apart"
}
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0

# OpenSTA times a data check on the edge before the launch, so the setup check
# is moved to the next rising edge and the hold check back to the falling edge
# that launched the enable.
set_multicycle_path -setup -through $gate_enable 1
set_multicycle_path -hold -through $gate_enable -1

# BOUNDARY
# Every input comes from a kit sg13g2_buf_1, and every output drives one kit
# buffer (2.3 to 2.6 fF) through a short wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# The comparator decides after the strobe's rising edge and the registers take
# dec on the falling edge, so the latch and its hold gates get 40 ns of the
# 50 ns half period and the register keeps 10 ns.
set_input_delay -clock clk -max 40 [get_ports dec]
set_input_delay -clock clk -min 0 [get_ports dec]

# CODE, HALF AND AUTO-ZERO
# The DAC step needs about 40 ns to settle before the next strobe, and the
# code has to stay put until the latch has decided (the same 40 ns as dec).
set_output_delay -clock strobe -max 40 [get_ports {code[*] half az}]
set_output_delay -clock strobe -min -40 [get_ports {code[*] half az}]
set_output_delay -clock clk -max 40 [get_ports done]
set_output_delay -clock clk -min -40 [get_ports done]

# RESET
# rst_n is asynchronous to clk, and the synchroniser keeps the search idle for
# two falling edges after its release, so the release only needs a bound well
# inside a half period and no hold check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
