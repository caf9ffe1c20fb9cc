# ovf_ctrl timing
current_design ovf_ctrl

# clocks
create_clock -name CLK -period 10 [get_ports CLK]

# Q2, the lower count's MSB, clocks the upper counter on its falling edge. Its period is at
# least 8 loop passes (40 ns).
create_clock -name CNT_CLK -period 40 [get_ports Q2]

# Q2 is data too (the count's bit 2). Stop CNT_CLK at the gates that Q2 feeds, so they are
# timed as data. The search passes the buffers of a built tree.
set q2_gates {}
set q2_nets [get_nets Q2]
while {[llength $q2_nets]} {
  set next_nets {}
  foreach pin [get_pins -of_objects $q2_nets -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    set lib_cell [get_lib_cells -of_objects $cell]
    if {[get_property $pin is_register_clock]} {
      continue
    } elseif {[get_property $lib_cell is_buffer] || [get_property $lib_cell is_inverter]} {
      # skip the tree's dummy loads, whose outputs are open
      foreach net [get_nets -quiet -of_objects [get_pins -of_objects $cell -filter "direction == output"]] {
        if {$net ne "NULL"} {
          lappend next_nets $net
        }
      }
    } else {
      lappend q2_gates $pin
    }
  }
  set q2_nets $next_nets
}
set_sense -type clock -stop_propagation -clocks [get_clocks CNT_CLK] $q2_gates

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# pins: kit buffers on both sides
set data_inputs [get_ports {EN RANGE Q0 Q1 SIGN LOOP_ACT}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_input_delay -clock CLK -max 2.0 $data_inputs
set_input_delay -clock CLK -min 0.0 $data_inputs
set_output_delay -clock CLK -max 2.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# EN and RANGE each pass a two-flop synchroniser, and LOOP_ACT has a cycle to settle before it
# is used. Their hold and removal checks at the first flop mean nothing; the input delay keeps
# a setup bound.
set_false_path -hold -from [get_ports {EN RANGE LOOP_ACT}]

# crossings between CLK and CNT_CLK
# The upper counter, its overflow and Q2 are read at cycle 18, a full CLK cycle after TDC_EN
# fell, when the loop is at rest. They are static there: keep a one-period bound, no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_clocks CNT_CLK] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks CNT_CLK] -to [get_clocks CLK]

# CNT_CLR clears the upper counter at cycle 0 and releases it at cycle 1, when Q2 is still.
set_max_delay 10 -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks CNT_CLK]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks CNT_CLK]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
