source /opt/signoff/sdc.tcl

# CLOCK
# The period stays a literal number, because the platform reads it from this line for ABC.
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set comparator_inputs [get_ports {up[*] dn[*]}]
set system_inputs {}
foreach port [all_inputs -no_clocks] {
  if {![regexp {^(up|dn)\[|^rst_n$} [get_full_name $port]]} {
    lappend system_inputs $port
  }
}
set analog_outputs [get_ports {row[*] int_rst[*]}]
set system_outputs {}
foreach port [all_outputs] {
  if {![regexp {^(row|int_rst)\[} [get_full_name $port]]} {
    lappend system_outputs $port
  }
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 $analog_outputs   ;# row driver or reset switch gates and the wire across the array
set_load 0.01 $system_outputs

# PORT DELAYS
set outside [at_mean_arrival clk]

# The comparators fire at the falling edge and have a 10 ns decision budget at ss_cold.
set_input_delay {*}$outside -clock_fall -max 10 $comparator_inputs
set_input_delay {*}$outside -clock_fall -min 0 $comparator_inputs

set_input_delay {*}$outside -max 10 $system_inputs
set_input_delay {*}$outside -min 0 $system_inputs

# Rows must settle 5 ns before the falling edge, when int2 samples and the comparators fire.
set_output_delay {*}$outside -max 30 [get_ports {row[*]}]
set_output_delay {*}$outside -min 0 $analog_outputs

# The integrator resets are released from a falling-edge flip-flop and must reach the reset switches within 10 ns.
set_output_delay {*}$outside -max 15 [get_ports {int_rst[*]}]

set_output_delay {*}$outside -max 10 $system_outputs
set_output_delay {*}$outside -min 0 $system_outputs

# RESET
# rst_n is asserted at any time and its release is retimed by the synchroniser, so its path is only kept short.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
