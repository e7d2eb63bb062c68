# ============================================================================
# report_power.tcl : OpenSTA power of a mapped netlist
# ============================================================================

# ebbwatt power runs a wrapper that sets the variables below in library units
# and sources a copy of this script.
#
#   liberty, netlist, top     written library, mapped netlist, its module
#   period                    clock period
#   input_slew                set_input_transition of every input
#   output_load               set_load of every output
#   input_activity            transitions per period of every input, duty 0.5
#   net_activities            driver pin, activity and duty of every other net

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
read_liberty $liberty
read_verilog $netlist
link_design $top

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# The clock is virtual and only sets the period that -activity counts in.
create_clock -name activity_clock -period $period
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

# ----------------------------------------------------------------------------
# Activities
# ----------------------------------------------------------------------------
# Driver pins take the toggle counts of ebbwatt's own sequence, so propagation
# from the inputs is replaced on every net.
set_power_activity -input -activity $input_activity -duty 0.5
foreach {pin activity duty} $net_activities {
    set_power_activity -pins [get_pins $pin] -activity $activity -duty $duty
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
report_power -digits 6
report_power -instances [get_cells *] -digits 6
