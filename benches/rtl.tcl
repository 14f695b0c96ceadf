#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench.tcl]

set folder [bench::setting SIGNOFF_DIR]
set design [bench::project_path rtl/calibration.sv]

# ONE ICARUS RUN
# Compiles the design with one testbench, runs it from the run folder, echoes
# what it printed apart from its figure line, and returns the figure.
proc simulate {testbench figure} {
    global folder design
    set image [file join $folder [file rootname [file tail $testbench]].vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -o $image $design [bench::project_path $testbench] 2>@1} output]} {
        return -code error "iverilog failed on $testbench: $output"
    }
    if {$output ne ""} {
        puts $output
    }

    cd $folder
    if {[catch {exec vvp -n $image 2>@1} output]} {
        return -code error "vvp failed on $testbench: $output"
    }

    set found {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*$figure\\M" $line]} {
            lappend found $line
        } elseif {$line ne ""} {
            puts $line
        }
    }
    if {[llength $found] != 1} {
        return -code error "$testbench printed $figure [llength $found] times, not once"
    }
    if {![regexp "^$figure = (\\d+)$" [lindex $found 0] -> value]} {
        return -code error "$testbench printed a garbled figure line: '[lindex $found 0]'"
    }
    return $value
}

set failures [simulate rtl/calibration_tb.sv failures]
set unknown [simulate rtl/reset_tb.sv unknown_outputs]
puts "failures = $failures"
puts "unknown_outputs = $unknown"
