# One corner a session, because a session with several corners mixed their
# libraries in leakage and by a few picoseconds in slack.
foreach lib $::env(FLOW_LIB_FILES) {
    read_liberty $lib
}

set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# TIMING
report_checks -path_delay min_max -format full_clock_expanded -digits 3
# An unconstrained design reads a slack of 1e30, which must not pass.
set period [get_property [get_clocks clk] period]
foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max]
    if {abs($slack) >= $period} {
        error "no constrained $check path"
    }
    puts [format "%s_slack_ns = %.4f" $check $slack]
}

# LEAKAGE
# The first group of design_power is the whole design: internal, switching, leakage, total in W.
report_power
puts [format "leakage_nw = %.4f" [expr {[lindex [sta::design_power [sta::cmd_scene]] 2] * 1e9}]]

# AREA
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]

# Taps, decaps and fillers are physical only and not counted.
set cells 0
foreach inst [$block getInsts] {
    if {![regexp {__(fill|tapvpwrvgnd|decap)_} [[$inst getMaster] getName]]} {
        incr cells
    }
}
puts "cells = $cells"
