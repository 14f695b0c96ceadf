#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
source [file join $root tcl measure.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set pattern {1 0 1}
set lead 2e-6
set bit_time 4e-6
set period 1e-6
set carrier 915e6
set power_dbm -45.0
set edge 20e-9

# 50 ohm source whose available power is the input power: P = V^2 / (8 R)
set source_peak [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $power_dbm / 10.0))}]

# CALIBRATION
set text [bench::run calibration [list {*}[bench::models] {*}[bench::deck_body benches/calibration.sp]]]
set code [expr {int(round([dict get [measure::read_values $text code] code]))}]
puts "code = $code"

# ENVELOPE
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
set stop $time

# TWO CLOCK PHASES
# The sample nearest mid-bit lies 1.55 us or 2.45 us into the bit, the two ends
# of the range that a free-running clock allows.
set runs {}
foreach {phase offset} {early 1.55e-6 late 2.45e-6} {
    set edges [measure::sample_edges $lead $bit_time [llength $pattern] $offset $period]
    set expected {}
    set names {}
    set measures {}
    set bit_index 0
    foreach item $edges {
        lassign $item kind at
        set name sample[llength $names]
        lappend names $name
        if {$kind eq "lead"} {
            lappend expected 0
        } else {
            lappend expected [lindex $pattern $bit_index]
            incr bit_index
        }
        # The latch holds the decision for the whole cycle; read it half a period on.
        lappend measures [format ".meas tran %s find v(data) at=%.6g" $name [expr {$at + 0.5 * $period}]]
    }
    set first_edge [expr {fmod($offset, $period)}]

    set lines [bench::models]
    lappend lines \
        {*}[bench::receiver_sources [format %.6g $first_edge]] \
        {*}[bench::static_code $code {{vdig}}] \
        "venvelope envelope 0 pwl([join $envelope { }])" \
        [format "bcarrier carrier 0 v = %.6g * v(envelope) * sin(%.10g * time)" $source_peak [expr {2 * acos(-1) * $carrier}]] \
        "rsource carrier port 50" \
        "xmatch port rf_in rf_bias rf_match" \
        "xrx rf_in rf_bias iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 receiver" \
        "cdata data 0 5f" \
        ".save v(data)" \
        [format ".tran 0.1n %.6g 0 50p" $stop] \
        {*}$measures
    lappend runs $phase [bench::start decode_$phase $lines] $names $expected
}

# JUDGING
set total 0
foreach {phase run names expected} $runs {
    set text [bench::finish $run]
    set values [measure::read_values $text $names]
    set levels {}
    foreach name $names {
        lappend levels [dict get $values $name]
    }
    set decoded [measure::bits $levels $vdd]
    set errors [measure::bit_errors $decoded $expected]
    puts "decoded $phase phase: lead and bits [join $decoded {}], expected [join $expected {}]"
    puts "bit_errors_$phase = $errors"
    incr total $errors
}
puts "bit_errors = $total"
