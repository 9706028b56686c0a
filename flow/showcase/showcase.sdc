# Showcase block constraints
# ORFS reads "set clk_period" to give ABC its delay target.

current_design showcase

set clk_period 10.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# Each latch's GATE comes from a flip-flop on clk, so that flip-flop's Q carries
# a generated clock, and OpenSTA checks setup and hold at the latches' D and
# times the paths through them (design review Q5). untimed.tcl lists any latch
# GATE pin left without a clock.
set latch_gate_index 0
foreach latch_gate_net [get_nets -quiet latch_gate*] {
  foreach latch_gate_driver [get_pins -of_objects $latch_gate_net -filter "direction == output"] {
    create_generated_clock -name latch_gate_$latch_gate_index -source [get_ports clk] \
      -divide_by 1 $latch_gate_driver
    incr latch_gate_index
  }
}
