package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tidewake_cost_test_[pid]] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches cost.tcl]
set cases [file join $root tests cases cost]

# A copy of the case tree with one log rewritten, in a folder of its own
proc variant {log text} {
    global cases
    set folder [makeDirectory cost_variant]
    file delete -force $folder
    file copy $cases $folder
    set channel [open [file join $folder {*}$log] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

set early {tidewake spec decode tt decode_early.log}

# KNOWN TREE
test collect-known {two decode runs and one supply run add up} -body {
    set groups [cost::collect [list $cases]]
    list [dict get $groups {tidewake decode} runs] [dict get $groups {tidewake decode} iterations] \
        [dict get $groups {tidewake decode} cpu] [dict get $groups {tidewake supply} iterations]
} -result {2 1250000 610.5 20000}

test report-known {the sums and the verdict} -body {
    lassign [cost::report [cost::collect [list $cases]]] lines met
    list [lindex $lines end-1] $met
} -result [list [format "%-28s %5d %12d %12d %10.1f" all 3 1270000 650000 620.8] 1]

test report-runs {every run is printed with its own count} -body {
    lassign [cost::report [cost::collect [list $cases]]] lines met
    lsearch -all -inline -regexp $lines {^tidewake (decode|supply) }
} -result [list \
    [format "%-28s %-36s %12d %10.1f" {tidewake decode} tt/decode_early 600000 300.5] \
    [format "%-28s %-36s %12d %10.1f" {tidewake decode} tt/decode_late 650000 310.0] \
    [format "%-28s %-36s %12d %10.1f" {tidewake supply} tt/run 20000 10.25] \
    [format "%-28s %5d %12d %12d %10.1f" {tidewake decode} 2 1250000 650000 610.5] \
    [format "%-28s %5d %12d %12d %10.1f" {tidewake supply} 1 20000 20000 10.2]]

test group-fault {a planted fault's runs are named by their configuration and fault} -body {
    list [cost::group_of /b/signoff /b/signoff/detector/faults/long_route/run/spec/s11/tt/run.log] \
        [cost::group_of /b/signoff /b/signoff/tidewake/spec/s11/tt/run.log]
} -result {{detector/faults/long_route s11} {tidewake s11}}

test largest-either-order {the largest run is found whichever log comes first} -body {
    set folder [variant $early "Total iterations = 700000\nngspice CPU time (seconds) = 1.0\n"]
    set first [dict get [cost::collect [list $folder]] {tidewake decode} largest]
    set folder [variant $early "Total iterations = 10\nngspice CPU time (seconds) = 1.0\n"]
    list $first [dict get [cost::collect [list $folder]] {tidewake decode} largest]
} -result {700000 650000}

# BUDGETS
test budget-run {one run over 800000 misses the budget} -body {
    set folder [variant $early "Total iterations = 800001\nngspice CPU time (seconds) = 1.0\n"]
    lindex [cost::report [cost::collect [list $folder]]] 1
} -result 0

test budget-total {runs that add up to more than 7500000 miss the budget} -body {
    set groups [cost::collect [list $cases]]
    dict set groups {tidewake threshold} [dict create runs 40 iterations 6300000 cpu 1.0 largest 70000 largest_run x each {}]
    lindex [cost::report $groups] 1
} -result 0

# BROKEN LOGS
test missing-count {a log without its iteration count is an error} -body {
    cost::collect [list [variant $early "ngspice CPU time (seconds) = 1.0\n"]]
} -returnCodes error -match glob -result {*decode_early.log holds 0 iteration counts*}

test twice-count {a log with two iteration counts is an error} -body {
    cost::collect [list [variant $early "Total iterations = 5\nTotal iterations = 5\nngspice CPU time (seconds) = 1.0\n"]]
} -returnCodes error -match glob -result {*holds 2 iteration counts*}

test garbled-count {a count that is not a number is an error} -body {
    cost::collect [list [variant $early "Total iterations = 6e5\nngspice CPU time (seconds) = 1.0\n"]]
} -returnCodes error -match glob -result {*'6e5' is not a count*}

test missing-cpu {a log without its CPU time is an error} -body {
    cost::collect [list [variant $early "Total iterations = 5\n"]]
} -returnCodes error -match glob -result {*holds 0 CPU times*}

test missing-folder {a folder that is not there is an error} -body {
    cost::collect [list [file join $cases nothing]]
} -returnCodes error -match glob -result {no folder *}

test empty-folder {a folder without a run is an error} -body {
    cost::collect [list [makeDirectory cost_empty]]
} -returnCodes error -match glob -result {no ngspice run under *}

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
cleanupTests
file delete -force [temporaryDirectory]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
