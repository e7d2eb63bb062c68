# ============================================================================
# path.tcl : arrivals at the end of the timed chain
# ============================================================================

# ebbwatt paths writes a wrapper that sets liberty, netlist, top, launch,
# capture, input_slew, output_load, wire_loads and case_values and then
# sources a copy of this script. Times are in ns and capacitances in pF.

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
read_liberty $liberty
read_verilog $netlist
link_design $top
set_cmd_units -time ns -capacitance pF

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
foreach {port value} $case_values {
    set_case_analysis $value [get_ports $port]
}
set_input_transition $input_slew [get_ports $launch]

# set_load on a net is its wire capacitance, and the library adds the pins
foreach {net load} $wire_loads {
    set_load $load [get_nets $net]
}
set_load $output_load [get_ports $capture]

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# ebbwatt paths splits the log on the marker lines.
puts "@@version [sta::version]"
foreach edge {rise fall} {
    puts "@@path $edge"
    report_checks -unconstrained -path_delay max -${edge}_from [get_ports $launch] \
        -to [get_ports $capture] -format full -fields {slew cap input_pins} -digits 6
}
puts "@@path end"
