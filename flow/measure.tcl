set corner $::env(SEQUENCER_CORNER)

# One corner a session, because a second corner's Liberty would mix into the clock arrivals of the first.
read_liberty $::env(SEQUENCER_LIB)
read_db $::env(SEQUENCER_BASE)/6_final.odb
read_spef $::env(SEQUENCER_BASE)/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# The SDC's port loads are timed wrongly until the parasitics are read again after them.
read_spef $::env(SEQUENCER_BASE)/6_final.spef

# SLACK
puts "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"

# SLEW AND CAPACITANCE
# Against the Liberty's limits and the SDC's, on the final netlist.
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"

# ROUTING DRC
# The report is empty when clean, and grep -c on no match raises an error, so the count is made here.
set report [open $::env(SEQUENCER_DRC)]
set drc 0
foreach line [split [read $report] "\n"] {
    if {[string match -nocase "*violation type*" $line]} { incr drc }
}
close $report
puts "drc_violations = $drc"

# ANTENNAS
puts "antenna_violations = [check_antennas]"

# UNROUTED NETS
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"

# CELLS
set cells 0
set flip_flops 0
foreach instance [$block getInsts] {
    set master [[$instance getMaster] getName]
    if {[regexp {__(fill|decap|tapvpwrvgnd|diode)_} $master]} continue
    incr cells
    if {[regexp {__(df|edf|sdf|dlx|dlr)} $master]} { incr flip_flops }
}
puts "cells = $cells"
puts "flip_flops = $flip_flops"
puts "measured = $corner"
