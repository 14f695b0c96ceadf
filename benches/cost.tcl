#!/usr/bin/env tclsh

namespace eval cost {
    variable total_limit 7500000
    variable run_limit 800000
}

# ONE RUN
# Every ngspice run of the project leaves NAME.log beside its deck NAME.sp, with
# the Newton iteration count from .option acct or rusage and the CPU time that
# the testbench added. Both must be there exactly once.
proc cost::read_log {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set counts [regexp -all -inline -line {Total iterations = (\S*)} $text]
    set times [regexp -all -inline -line {ngspice CPU time \(seconds\) = (\S*)} $text]
    if {[llength $counts] != 2} {
        return -code error "$path holds [expr {[llength $counts] / 2}] iteration counts, not one"
    }
    if {[llength $times] != 2} {
        return -code error "$path holds [expr {[llength $times] / 2}] CPU times, not one"
    }
    set iterations [lindex $counts 1]
    set cpu [lindex $times 1]
    if {![string is entier -strict $iterations] || $iterations < 0} {
        return -code error "$path: iteration count '$iterations' is not a count"
    }
    if {![string is double -strict $cpu] || $cpu < 0} {
        return -code error "$path: CPU time '$cpu' is not a time"
    }
    return [list $iterations $cpu]
}

# ALL RUNS
# A run belongs to the testbench named after the folder spec/ of its
# configuration, or else to the folder that holds it. A planted fault's runs
# sit in CONFIGURATION/faults/NAME/run/spec/, and keep that path as their name.
proc cost::group_of {top path} {
    set parts [file split [file dirname [string range $path [string length $top] end]]]
    set parts [lrange $parts 1 end]
    set index [lsearch -exact $parts spec]
    if {$index >= 0 && $index + 1 < [llength $parts]} {
        set above [lrange $parts 0 [expr {$index - 1}]]
        if {[lindex $above 1] eq "faults" && [lindex $above end] eq "run"} {
            set above [lrange $above 0 end-1]
        }
        set configuration [expr {[llength $above] > 0 ? [join $above /] : [file tail $top]}]
        return "$configuration [lindex $parts [expr {$index + 1}]]"
    }
    return [file join [file tail $top] {*}$parts]
}

proc cost::logs {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $path]} {
            lappend found {*}[cost::logs $path]
        } elseif {[file extension $path] eq ".log" && [file exists [file rootname $path].sp]} {
            lappend found $path
        }
    }
    return $found
}

proc cost::collect {folders} {
    set groups [dict create]
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            return -code error "no folder $folder"
        }
        set top [file normalize $folder]
        foreach path [cost::logs $top] {
            lassign [cost::read_log $path] iterations cpu
            set name [cost::group_of $top $path]
            if {[dict exists $groups $name]} {
                set group [dict get $groups $name]
            } else {
                set group [dict create runs 0 iterations 0 cpu 0.0 largest 0 largest_run {} each {}]
            }
            set run "[file tail [file dirname $path]]/[file rootname [file tail $path]]"
            dict lappend group each [list $run $iterations $cpu]
            dict incr group runs
            dict incr group iterations $iterations
            dict set group cpu [expr {[dict get $group cpu] + $cpu}]
            if {$iterations > [dict get $group largest]} {
                dict set group largest $iterations
                dict set group largest_run $path
            }
            dict set groups $name $group
        }
    }
    if {[dict size $groups] == 0} {
        return -code error "no ngspice run under [join $folders {, }]"
    }
    return $groups
}

# REPORT
# Returns the lines to print and whether both budgets hold.
proc cost::report {groups} {
    variable total_limit
    variable run_limit
    # Every run on a line of its own, then the sums of each testbench
    set lines [list [format "%-28s %-36s %12s %10s" testbench run iterations "CPU s"]]
    foreach name [lsort [dict keys $groups]] {
        foreach run [dict get $groups $name each] {
            lassign $run label iterations cpu
            lappend lines [format "%-28s %-36s %12d %10.1f" $name $label $iterations $cpu]
        }
    }
    lappend lines "" [format "%-28s %5s %12s %12s %10s" testbench runs iterations "largest run" "CPU s"]
    set runs 0
    set iterations 0
    set cpu 0.0
    set largest 0
    set largest_run {}
    foreach name [lsort [dict keys $groups]] {
        set group [dict get $groups $name]
        lappend lines [format "%-28s %5d %12d %12d %10.1f" $name [dict get $group runs] [dict get $group iterations] \
            [dict get $group largest] [dict get $group cpu]]
        incr runs [dict get $group runs]
        incr iterations [dict get $group iterations]
        set cpu [expr {$cpu + [dict get $group cpu]}]
        if {[dict get $group largest] > $largest} {
            set largest [dict get $group largest]
            set largest_run [dict get $group largest_run]
        }
    }
    lappend lines [format "%-28s %5d %12d %12d %10.1f" all $runs $iterations $largest $cpu]
    set met [expr {$iterations <= $total_limit && $largest <= $run_limit}]
    lappend lines [format "budget: at most %d iterations in all and %d in one run, %s (largest run %s)" \
        $total_limit $run_limit [expr {$met ? "met" : "MISSED"}] $largest_run]
    return [list $lines $met]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: cost.tcl FOLDER ..."
        exit 2
    }
    if {[catch {cost::report [cost::collect $argv]} result]} {
        puts stderr "cost: $result"
        exit 1
    }
    lassign $result lines met
    puts [join $lines \n]
    exit [expr {!$met}]
}
