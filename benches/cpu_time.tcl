#!/usr/bin/env tclsh

proc process {pid} {
    set channel [open /proc/$pid/stat]
    set stat [read $channel]
    close $channel
    if {![regexp {^\d+ \((.*)\) (.*)$} $stat -> command rest]} {
        return -code error "cannot read /proc/$pid/stat"
    }
    set fields [split [string trim $rest] " "]
    return [list $command [lindex $fields 1] [lindex $fields 11] [lindex $fields 12]]
}

# A deck's control block runs this through its shell command, so ngspice is the
# parent of the shell that starts it, or that shell's parent.
set ticks [exec getconf CLK_TCK]
set pid [pid]
for {set depth 0} {$depth < 4} {incr depth} {
    lassign [process $pid] command parent user system
    if {$command eq "ngspice"} {
        puts [format "ngspice CPU time (seconds) = %.2f" [expr {double($user + $system) / $ticks}]]
        exit 0
    }
    set pid $parent
}
puts stderr "cpu_time: no ngspice process above [pid]"
exit 1
