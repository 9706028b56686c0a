# Showcase block constraints
# Paths through a nachain cell without Liberty are untimed, so only the
# port-to-register and register-to-port paths are checked against this clock.
# ORFS reads "set clk_period" to give ABC its delay target.

current_design showcase

set clk_period 10.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
