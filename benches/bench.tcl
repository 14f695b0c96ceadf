namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ticks [exec getconf CLK_TCK]
    variable output
    variable reached
    variable ended
    variable followed {}
    variable timer {}
}

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "$name is not set; run this testbench through signoff"
    }
    return $::env($name)
}

# DECK TEXT
proc bench::models {} {
    return [list ".include \"[bench::setting SIGNOFF_HEADER]\"" ".include \"[bench::setting SIGNOFF_NETLIST]\""]
}

proc bench::project_path {path} {
    variable root
    if {[file pathtype $path] eq "relative"} {
        return [file join $root $path]
    }
    return $path
}

# The body of a plain deck of the project: no title, no kit models, no .end,
# and the project's own includes read in, so that the deck runs from any folder.
proc bench::deck_body {path} {
    set channel [open [bench::project_path $path]]
    set lines [split [read $channel] \n]
    close $channel
    return [bench::inline [lrange $lines 1 end]]
}

proc bench::inline {lines} {
    set body {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.lib\s} $line] || [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.inc\w*\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            set channel [open [bench::project_path $file]]
            lappend body {*}[bench::inline [split [read $channel] \n]]
            close $channel
            continue
        }
        lappend body [bench::root_path $line]
    }
    return $body
}

# signoff names the project as $ROOT in plain decks only, so a command testbench
# does it here. ngspice lowers the case of a d_cosim path, so the logic's build
# is linked into the run folder and named there relative to it.
proc bench::root_path {line} {
    variable root
    if {![regexp {^(.*sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(".*)$} $line -> head file tail]} {
        return [string map [list {$ROOT} $root] $line]
    }
    set link [file join [bench::setting SIGNOFF_DIR] [file tail $file]]
    file delete $link
    file link -symbolic $link [bench::project_path $file]
    return "$head./[file tail $file]$tail"
}

# The receiver level and the match, the supply and the 20 nA reference
proc bench::receiver_supplies {} {
    variable root
    return [list \
        ".include \"[file join $root tcl receiver.spice]\"" \
        ".include \"[file join $root benches rf_match.inc]\"" \
        "vsupply vdd 0 \{vdd\}" \
        "iref vdd iref 20n"]
}

# The same with the 1 MHz clock, 5 ns edges through 1 kohm, whose first rising
# edge is given
proc bench::receiver_sources {first_edge} {
    return [list {*}[bench::receiver_supplies] \
        "vclock clock_source 0 pulse(0 \{vdig\} $first_edge 5n 5n 495n 1u)" \
        "rclock clock_source clk 1k"]
}

# Carrier envelope of a bit pattern after a carrier-off lead, as PWL pairs
proc bench::envelope {pattern lead bit_time edge} {
    set envelope [list 0 0]
    set time $lead
    set level 0
    foreach bit $pattern {
        if {$bit != $level} {
            lappend envelope $time $level [expr {$time + $edge}] $bit
            set level $bit
        }
        set time [expr {$time + $bit_time}]
    }
    return $envelope
}

proc bench::static_code {code level} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        return -code error "trim code must be an integer from 0 to 31: '$code'"
    }
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set value [expr {($code >> $bit) & 1}]
        lappend lines "vtrim$bit trim_source$bit 0 \{$level * $value\}" "rtrim$bit trim_source$bit trim$bit 1k"
    }
    return $lines
}

# NGSPICE
# A run is started as a pipe, so that two runs of one testbench can proceed in
# parallel, one thread each, and is finished by closing the pipe.
proc bench::start {name lines} {
    set folder [bench::setting SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    # Every run counts its Newton iterations and CPU time for the cost report.
    puts $channel [join [list "* tidewake $name" ".option acct" {*}$lines .end] \n]
    close $channel

    # BSIM4 writes its warnings file into the working folder, so run from the run folder.
    cd $folder
    return [list [open "|ngspice -b [list $deck] -o [list $log] 2>@1" r] $deck $log]
}

# FOLLOWED RUNS
# ngspice prints the simulated time that it has reached only when it runs a deck
# interactively, and only without norefvalue. A followed run is started that way,
# its output is kept here and written to its log at the end, and the time reached
# by every followed run is printed every 20 s. A deck with no control block gets
# one that runs it and counts its iterations; one with its own reads the end of
# its input after it and exits. stop is the end of the record in seconds.
proc bench::follow {name lines stop} {
    variable output
    variable reached
    variable ended
    variable followed
    variable timer
    set folder [bench::setting SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    if {[lsearch -regexp $lines {(?i)^\s*\.control\s*$}] < 0} {
        lappend lines .control run "rusage totiter" quit .endc
    }
    set channel [open $deck w]
    puts $channel [join [list "* tidewake $name" ".option acct" {*}$lines .end] \n]
    close $channel

    bench::start_file $folder
    cd $folder
    set pipe [open "|ngspice [list $deck] < /dev/null 2>@1" r]
    fconfigure $pipe -blocking 0
    set output($pipe) ""
    set reached($pipe) 0
    set ended($pipe) 0
    fileevent $pipe readable [list bench::take $pipe]
    if {$timer eq {}} {
        set timer [after 20000 bench::progress]
    }
    lappend followed [list $pipe $name $stop]
    return [list $pipe $deck $log $stop]
}

# signoff's start-up file sets norefvalue, and unset does not clear it in ngspice
# 45. The run folder's own start-up file, which ngspice reads in its place, is
# signoff's without that line.
proc bench::start_file {folder} {
    set source [file join [bench::setting SPICE_USERINIT_DIR] .spiceinit]
    set channel [open $source]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^\s*set\s+norefvalue\s*$}]
    if {[llength $kept] != [llength $lines] - 1} {
        return -code error "$source does not set norefvalue once"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $kept \n]
    close $channel
}

proc bench::take {pipe} {
    variable output
    variable reached
    variable ended
    set text [read $pipe]
    append output($pipe) $text
    set times [regexp -all -inline {Reference value :\s*(\S+)} $text]
    if {$times ne {} && [string is double -strict [lindex $times end]]} {
        set reached($pipe) [lindex $times end]
    }
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set ended($pipe) 1
    }
}

proc bench::progress {} {
    variable reached
    variable followed
    variable timer
    if {$followed eq {}} {
        set timer {}
        return
    }
    set parts {}
    foreach item $followed {
        lassign $item pipe name stop
        lappend parts [format "%s %.2f of %.2f us" $name [expr {$reached($pipe) * 1e6}] [expr {$stop * 1e6}]]
    }
    puts "progress: [join $parts {, }]"
    flush stdout
    set timer [after 20000 bench::progress]
}

proc bench::forget {pipe} {
    variable output
    variable reached
    variable ended
    variable followed
    set followed [lsearch -all -inline -not -index 0 $followed $pipe]
    unset output($pipe) reached($pipe) ended($pipe)
}

# CPU time of the children that this process has waited for, in seconds
proc bench::children_cpu {} {
    variable ticks
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    regexp {^.*\) (.*)$} $stat -> rest
    set fields [split [string trim $rest] " "]
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / $ticks}]
}

proc bench::finish {run} {
    variable output
    variable ended
    lassign $run pipe deck log stop
    if {$stop eq ""} {
        read $pipe
    } else {
        while {!$ended($pipe)} {
            vwait bench::ended($pipe)
        }
        set channel [open $log w]
        puts -nonewline $channel [regsub -all -line {^[ \t]*Reference value :.*\n} $output($pipe) {}]
        close $channel
        bench::forget $pipe
    }
    set before [bench::children_cpu]
    if {[catch {close $pipe} message]} {
        return -code error "ngspice failed on $deck: $message"
    }
    set cpu [expr {[bench::children_cpu] - $before}]
    set channel [open $log]
    set text [read $channel]
    close $channel

    # A deck whose control block reports its own CPU time keeps that figure.
    if {![regexp {ngspice CPU time \(seconds\)} $text]} {
        set channel [open $log a]
        puts $channel [format "ngspice CPU time (seconds) = %.2f" $cpu]
        close $channel
    }
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {error:} {Timestep too small} {simulation\(s\) aborted} {no such vector}} {
        if {[regexp -nocase -- $pattern $text found]} {
            return -code error "ngspice reported '$found' in $log"
        }
    }
    if {![regexp {Doing analysis at TEMP} $text]} {
        return -code error "ngspice ran no analysis in $log"
    }
    return $text
}

proc bench::run {name lines} {
    return [bench::finish [bench::start $name $lines]]
}
