set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/flow
set flow_home $::env(FLOW_HOME)
set make [list make --no-print-directory -C $flow_home \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2]

proc fail {message} {
    puts "flow failed: $message"
    exit 1
}

proc log_tail {file} {
    if {[catch {open $file} channel]} { return "" }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-40 end] \n]
}

# Yosys's abc hangs when TERM is unset or dumb and TMPDIR is long, so TMPDIR is kept short.
set ::env(TMPDIR) /tmp

# FLOW
file delete -force $work
file mkdir $work
set start [clock milliseconds]
if {[catch {exec {*}$make >& $work/flow.log} message]} {
    puts [log_tail $work/flow.log]
    fail "ORFS stopped ($message), see build/flow/flow.log"
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

set results $work/results/sky130hd/calibration/base
set reports $work/reports/sky130hd/calibration/base
foreach file [list $results/6_final.odb $results/6_final.spef] {
    if {![file exists $file]} { fail "no [file tail $file]" }
}

# SIGN-OFF TIMING AND POWER
# The corners' lists come from the configuration, the typical one from the platform.
set ::env(FLOW_RESULTS) $results
set ::env(FLOW_SDC) $root/flow/calibration.sdc
foreach {corner variable} {slow SLOW_LIB_FILES fast FAST_LIB_FILES typical LIB_FILES hot HOT_LIB_FILES} {
    if {[catch {exec {*}$make print-$variable} printed]
            || ![regexp -line "^$variable: (.+)\$" $printed -> files]
            || [llength $files] == 0} {
        fail "make cannot print $variable"
    }
    set ::env(FLOW_LIB_FILES) $files
    set log $work/report_$corner.log
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $root/flow/report.tcl >& $log} message]} {
        puts [log_tail $log]
        fail "the report script stopped at $corner ($message), see build/flow/[file tail $log]"
    }
    set channel [open $log]
    set report [read $channel]
    close $channel
    foreach name {setup_slack_ns hold_slack_ns leakage_nw cells core_area_um2} {
        if {![regexp -line "^$name = (\\S+)\$" $report -> value] || ![string is double -strict $value]} {
            fail "no $name in build/flow/[file tail $log]"
        }
        set found($corner,$name) $value
    }
}

foreach check {setup hold} {
    foreach corner {slow fast} {
        set figure(${check}_slack_${corner}_ns) $found($corner,${check}_slack_ns)
    }
    set figure(${check}_slack_ns) [expr {min($found(slow,${check}_slack_ns), $found(fast,${check}_slack_ns))}]
}
# Leakage of the standard cells: ff at -40 C and 1.95 V, tt at 25 C and 1.80 V,
# and ff at 100 C and 1.95 V.
set figure(leakage_nw) $found(fast,leakage_nw)
set figure(leakage_typical_nw) $found(typical,leakage_nw)
set figure(leakage_hot_nw) $found(hot,leakage_nw)
set figure(cells) $found(slow,cells)
set figure(core_area_um2) $found(slow,core_area_um2)

# ROUTING VIOLATIONS
# The detailed router writes one "violation type" entry per marker.
# It leaves the report empty when routing is clean, so its log must give the same count.
set drc $reports/5_route_drc.rpt
if {[catch {open $drc} channel]} { fail "no 5_route_drc.rpt" }
set figure(violations) [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

set route_log $work/logs/sky130hd/calibration/base/5_2_route.log
if {[catch {open $route_log} channel]} { fail "no 5_2_route.log" }
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $channel]]
close $channel
if {[llength $counts] == 0} { fail "no violation count in 5_2_route.log" }
if {[lindex $counts end] != $figure(violations)} {
    fail "5_route_drc.rpt holds $figure(violations) violations, 5_2_route.log [lindex $counts end]"
}

set figure(wall_s) [format %.1f $wall]

# FIGURES
foreach name {setup_slack_slow_ns setup_slack_fast_ns setup_slack_ns
        hold_slack_slow_ns hold_slack_fast_ns hold_slack_ns violations
        leakage_nw leakage_typical_nw leakage_hot_nw cells core_area_um2 wall_s} {
    puts "$name = $figure($name)"
}
puts "note: the fast library is characterised at 1.95 V, which stands in for the 1.98 V supply corner"
