# Controller power from switching activity

read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design fractia_ctrl

# Clock and input edges as the transient decks drive them
create_clock -name clk -period 100 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.6 [all_inputs]

# One kit inverter on each output
set output_load [get_property [get_lib_pins */sg13g2_inv_1/A] capacitance]
set_load $output_load [all_outputs]
puts "output_load_pf $output_load"

# Wires from the routed design's SPEF, or from a Liberty wire-load model when one is named
if {$::env(POWER_SPEF) ne ""} {
  read_spef $::env(POWER_SPEF)
} elseif {$::env(POWER_WIRE_LOAD) ne ""} {
  set_wire_load_model -name $::env(POWER_WIRE_LOAD)
}

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
puts "clock_activity [get_property [get_ports clk] activity]"
report_power -digits 6
