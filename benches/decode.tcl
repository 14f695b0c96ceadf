#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench.tcl]
source [file join $root benches measure.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set pattern {1 0 1}
set lead 2e-6
set bit_time 4e-6
set period 1e-6
set carrier 915e6
set power_dbm -45.0
set edge 20e-9
set gain 20.0

# RECEIVER DECK
# A 50 ohm source whose available power is the input power, P = V^2 / (8 R),
# drives the match through the envelope. The step limit of 50 ps keeps the
# rectified detector step within about 3% of a converged one.
proc receiver_deck {dbm envelope first_edge code saved stop measures} {
    global carrier
    set peak [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
    set lines [bench::models]
    lappend lines \
        {*}[bench::receiver_sources [format %.6g $first_edge]] \
        {*}[bench::static_code $code {{vdig}}] \
        "venvelope envelope 0 pwl([join $envelope { }])" \
        [format "bcarrier carrier 0 v = %.6g * v(envelope) * sin(%.10g * time)" $peak [expr {2 * acos(-1) * $carrier}]] \
        "rsource carrier port 50" \
        "xmatch port rf_in rf_bias rf_match" \
        "xrx rf_in rf_bias iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 receiver" \
        "cdata data 0 5f" \
        ".save $saved" \
        [format ".tran 0.1n %.6g 0 50p" $stop] \
        {*}$measures
    return $lines
}

# CALIBRATION
# The search with the logic in the loop gives the code of both phases and the
# rows of the calibration itself.
set calibration_run [bench::follow calibration [list {*}[bench::models] {*}[bench::deck_body benches/calibration.sp]] 34e-6]
set calibration [measure::read_values [bench::finish $calibration_run] {cycles code saturated}]
set code [expr {int(round([dict get $calibration code]))}]
puts "code = $code"
puts [format "calibration_cycles = %d" [expr {int(round([dict get $calibration cycles]))}]]
puts [format "saturated = %d" [expr {int(round([dict get $calibration saturated]))}]]

# ENVELOPE
set envelope [bench::envelope $pattern $lead $bit_time $edge]

# RELEASE
# amp_out 1.5 us after the carrier of the first bit has stopped, against the
# same clock phase in the lead. In the early phase both readings fall 30 ns
# before a rising clock edge and 470 ns after a falling one, so the comparator's
# kicks weigh the same in both.
set release_at [expr {$lead + $bit_time + $edge + 1.5e-6}]
set release_measures [list \
    [format ".meas tran output_lead find v(xrx.xbb.amp_out) at=%.9g" [expr {$release_at - 6 * $period}]] \
    [format ".meas tran output_release find v(xrx.xbb.amp_out) at=%.9g" $release_at]]

# DETECTOR STEP AT -45 dBm
# det_out averaged over the last clock period of the lead and of the first bit,
# with the amplifier's input as its load.
set step_measures [list \
    [format ".meas tran det_lead avg v(xrx.det_out) from=%.9g to=%.9g" [expr {$lead - $period}] $lead] \
    [format ".meas tran det_bit avg v(xrx.det_out) from=%.9g to=%.9g" [expr {$lead + $bit_time - $period}] [expr {$lead + $bit_time}]]]

# TWO CLOCK PHASES
# The sample nearest mid-bit lies 1.55 us or 2.45 us into the bit, the two ends
# of the range that a free-running clock allows.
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

    # The record ends once the last decision has been read.
    set stop [expr {[lindex $edges end 1] + 0.5 * $period + 50e-9}]
    set saved v(data)
    if {$phase eq "early"} {
        lappend measures {*}$release_measures {*}$step_measures
        lappend saved v(xrx.xbb.amp_out) v(xrx.det_out)
    }
    dict set decks $phase [receiver_deck $power_dbm $envelope $first_edge $code $saved $stop $measures]
    dict set judged $phase [list $names $expected]
    dict set stops $phase $stop
}

set early_run [bench::follow decode_early [dict get $decks early] [dict get $stops early]]
set late_run [bench::follow decode_late [dict get $decks late] [dict get $stops late]]

# JUDGING
set total 0
foreach {phase run} [list early $early_run late $late_run] {
    lassign [dict get $judged $phase] names expected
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
    if {$phase eq "early"} {
        set release [measure::read_values $text {output_lead output_release det_lead det_bit}]
    }
}
puts "bit_errors = $total"

# Referred to the amplifier input by the design gain
puts [format "release_mv = %.4f" [expr {1e3 * abs([dict get $release output_release] - [dict get $release output_lead]) / $gain}]]
puts [format "detector_step_45dbm_mv = %.3f" [expr {1e3 * ([dict get $release det_lead] - [dict get $release det_bit])}]]
