#!/usr/bin/env tclsh

# The two runs are signoff run folders (build/signoff/NAME) of the model
# testbench at tt and of the s11 testbench at its three corners.
lassign $argv model_run s11_run output
if {$output eq ""} {
    puts stderr "usage: tclsh tcl/datasheet_plots.tcl MODEL_RUN S11_RUN OUTPUT_FOLDER"
    exit 2
}
set output [file normalize $output]

proc read_columns {path separator} {
    if {![file exists $path]} {
        return -code error "$path is missing; run its testbench first"
    }
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set row [regexp -all -inline {[^\s,]+} $line]
        foreach value $row {
            if {![string is double -strict $value]} {
                return -code error "$path holds '$value', which is not a number"
            }
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] < 2} {
        return -code error "$path holds fewer than two rows"
    }
    return $rows
}

# ngspice reads "values -1 -2" as one difference, so each value is bracketed.
proc column {rows index {transform {$x}}} {
    set values {}
    foreach row $rows {
        set x [lindex $row $index]
        lappend values "([expr $transform])"
    }
    return $values
}

# ngspice draws each plot through its gnuplot command.
proc plot {name title xlabel ylabel vectors lines} {
    global output
    set deck [file join $output $name.sp]
    set channel [open $deck w]
    puts $channel "* tidewake datasheet plot $name"
    puts $channel ".control"
    puts $channel "set gnuplot_terminal=png/quit"
    puts $channel "set xbrushwidth=2"
    foreach line $vectors {
        puts $channel $line
    }
    puts $channel "gnuplot [file join $output $name] $lines title '$title' xlabel '$xlabel' ylabel '$ylabel'"
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $output
    # Batch mode fails a deck without a circuit, so ngspice runs it interactively.
    exec ngspice $deck < /dev/null >@ stdout 2>@ stderr
    cd $here
    foreach suffix {sp data plt} {
        file delete [file join $output $name.$suffix]
    }
    if {![file exists [file join $output $name.png]]} {
        return -code error "ngspice wrote no $name.png"
    }
}

file mkdir $output

# MISSED-WAKE CURVE
# A probability of zero has no logarithm, so the curve is floored at 1e-12.
set rows [read_columns [file join $model_run spec model tt missed_wake.csv] ,]
set vectors [list "compose power values [column $rows 0]"]
foreach index {1 2 3} name {low target high} {
    lappend vectors "compose $name values [column $rows $index {max($x, 1e-12)}]"
}
lappend vectors "setscale power" "let threshold_1v5_mv = low" "let threshold_3v0_mv = target" "let threshold_4v5_mv = high"
plot missed_wake "Missed wake of the 8-bit pattern, model with noise from .noise, tt" \
    "input power (dBm)" "probability" $vectors \
    "ylog ylimit 1e-12 1 threshold_1v5_mv vs power threshold_3v0_mv vs power threshold_4v5_mv vs power"

# S11 ACROSS THE BAND
set vectors {}
set lines {}
foreach corner {tt ss_cold ff_hot} {
    set rows [read_columns [file join $s11_run spec s11 $corner s11_band.txt] { }]
    if {![info exists frequencies]} {
        set frequencies [column $rows 0 {$x / 1e6}]
        lappend vectors "compose frequency_mhz values $frequencies"
    }
    lappend vectors "compose s11_$corner values [column $rows 1]"
    lappend lines "s11_$corner vs frequency_mhz"
}
plot s11_band "S11 through the frozen match, extracted detector" \
    "frequency (MHz)" "S11 (dB)" $vectors [join $lines " "]
