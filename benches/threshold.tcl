#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
source [file join $root tcl measure.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set settle 0.5e-6
set hold 0.6e-6
set recover 0.6e-6
set balance_limit 3.0
set reset_release 1e-6
set calibration_time 40e-6

# STEPS
# Downward steps at amp_in, in mV: 0.1 mV apart across the trim window, coarser
# outside it so that an untrimmed sample still finds its threshold.
set steps {}
foreach {from to by} {-3.0 0.5 0.5  1.0 5.0 0.1  5.5 9.0 0.5} {
    for {set index 0} {$from + $index * $by <= $to + 1e-9} {incr index} {
        lappend steps [format %.2f [expr {$from + $index * $by}]]
    }
}

# STAIRCASE
# Each step is held until the decision on the clock edge 0.5 us after it, then
# balanced by an opposite pulse of equal area, at most 3 mV high so the output
# stays in its linear range. Without the balance the high-pass corner integrates
# every step and shifts the later trials and the calibration by up to a millivolt.
# Clock rising edges fall at n + 0.5 us and every trial starts at a whole us.
proc staircase {label begin steps} {
    global settle hold recover balance_limit
    set points {}
    set measures {}
    set names {}
    set at $begin
    set index 0
    foreach step $steps {
        set volts [expr {-1e-3 * $step}]
        set balance [expr {abs($step) > $balance_limit ? ($step > 0 ? $balance_limit : -$balance_limit) : $step}]
        set length [expr {$balance == 0 ? $hold : $hold * $step / $balance}]
        set back [expr {1e-3 * $balance}]
        foreach {time value} [list $at 0 [expr {$at + 5e-9}] $volts [expr {$at + $hold}] $volts \
                [expr {$at + $hold + 5e-9}] $back [expr {$at + $hold + $length}] $back [expr {$at + $hold + $length + 5e-9}] 0] {
            lappend points [format %.9g $time] [format %.6g $value]
        }
        lappend measures \
            [format ".meas tran %s_before%d find v(amp_in) at=%.9g" $label $index [expr {$at - 5e-9}]] \
            [format ".meas tran %s_during%d find v(amp_in) at=%.9g" $label $index [expr {$at + $settle - 5e-9}]] \
            [format ".meas tran %s_data%d find v(data) at=%.9g" $label $index [expr {$at + $settle + 0.4e-6}]]
        lappend names ${label}_before$index ${label}_during$index ${label}_data$index
        set at [expr {ceil(($at + $hold + $length + $recover) * 1e6 - 1e-6) * 1e-6}]
        incr index
    }
    return [list $points $measures $names $at]
}

# THREE RUNS
# Every run starts from the operating point, one session each, in the same mismatch
# sample. A short run calibrates. Its code is then held from a fresh operating
# point for the staircase that gives threshold_mv: the receiver as it stands long
# after calibration, whatever the search left on slow nodes. The untrimmed run
# holds the nominal code. The comparator input difference is averaged over the
# clock period before the staircase, in the calibrating run and in the held run;
# the two differ where a node still carries the search's last codes, and
# trim_settling_mv is that difference referred to the amplifier input by the
# design gain of 20. In one record, the large steps that close a staircase leave
# charge on the amplifier's gate through the pseudo-resistor, which conducts
# unevenly on the two sides of a balanced pulse, and shift a second staircase by
# a millivolt, so no run holds two.
set start_time 3e-6
set start_end 8e-6
set staircase_start [expr {$start_time + $calibration_time}]
# Every staircase starts at the same time, after the search, so that the
# comparator's kickback has run for as many clock cycles in every record.
lassign [staircase step $staircase_start $steps] points measures names stop
set points [list 0 0 {*}$points]

set mean_measures {}
foreach {name node} {output_mean v(xbb.amp_out) reference_mean v(xbb.ref_in)} {
    lappend mean_measures [format ".meas tran %s avg %s from=%.9g to=%.9g" $name $node [expr {$staircase_start - 1e-6}] $staircase_start]
}
set code_measures {}
set code_names {}
lappend code_measures [format ".meas tran done_level find v(done) at=%.9g" [expr {$staircase_start - 1e-7}]]
lappend code_names done_level
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend code_measures [format ".meas tran trim_level%d find v(trim%d) at=%.9g" $bit $bit [expr {$staircase_start - 1e-7}]]
    lappend code_names trim_level$bit
}

# DECK
# The step reaches amp_in through 1 nF, so the detector still sets the DC level
# and loads the node as in the receiver. The mode is calibrate (the logic searches
# after reset), untrimmed (the logic holds its reset code) or a code that static
# sources hold from the operating point on.
proc deck {mode points measures stop} {
    global reset_release start_time start_end
    set lines [bench::models]
    lappend lines {*}[bench::receiver_sources 0.5u]
    # The logic is in every run, idle unless it calibrates, so that its bridges
    # on the clock and the comparator output put the same breakpoints into every
    # record: without them the simulated comparator decides up to 0.3 mV (input
    # referred) apart at reltol=1e-4. With a code held, its trim outputs go to
    # unused nodes and static sources drive the trim lines.
    set start [expr {$mode eq "calibrate" ? [format "pwl(0 0 %.9g 0 %.9g \{vdig\} %.9g \{vdig\} %.9g 0)" \
        $start_time [expr {$start_time + 5e-9}] $start_end [expr {$start_end + 5e-9}]] : 0}]
    set trims "trim4 trim3 trim2 trim1 trim0 done"
    set saved "v(amp_in) v(data) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xbb.amp_out) v(xbb.ref_in)"
    if {[string is integer -strict $mode]} {
        lappend lines {*}[bench::static_code $mode {{vdig}}]
        set trims "logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_done"
        set saved "v(amp_in) v(data) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xbb.amp_out) v(xbb.ref_in)"
    }
    lappend lines \
        {*}[bench::inline [list ".include benches/cosim.inc"]] \
        [format "vreset reset_source 0 pwl(0 0 %.9g 0 %.9g \{vdig\})" $reset_release [expr {$reset_release + 5e-9}]] \
        "rreset reset_source rst_n 1k" \
        "vstart start_source 0 $start" \
        "rstart start_source start 1k" \
        "xlogic clk rst_n start data $trims saturated vdd 0 calibration_logic"
    lappend lines \
        "rport port 0 50" \
        "xmatch port rf_in rf_bias rf_match" \
        "xfe rf_in rf_bias ibias_det amp_in vdd 0 front_end" \
        "xbb amp_in ibias_det iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 baseband" \
        "vstep step_source 0 pwl([join $points { }])" \
        "rstep step_source step_node 50" \
        "cstep step_node amp_in 1n" \
        ".save $saved" \
        [format ".tran 10n %.9g 0 200n" $stop] \
        {*}$measures
    return $lines
}

# The trim levels are read again at the end of each staircase, to show that the code held.
set trim_measures {}
set trim_names {}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend trim_measures [format ".meas tran end_level%d find v(trim%d) at=%.9g" $bit $bit [expr {$stop - 1e-7}]]
    lappend trim_names end_level$bit
}

# The calibrating run starts first, and the held run as soon as it has a code.
set calibration_run [bench::start threshold_calibration [deck calibrate {0 0 1e-3 0} [concat $code_measures $mean_measures] [expr {$staircase_start + 1e-7}]]]
set untrimmed_run [bench::start threshold_untrimmed [deck untrimmed $points [concat $measures $trim_measures] $stop]]

# JUDGING
proc code_of {values {prefix trim_level}} {
    global vdd
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set code [expr {2 * $code + ([dict get $values $prefix$bit] > 0.5 * $vdd)}]
    }
    return $code
}

proc threshold_of {values} {
    global steps vdd
    set applied {}
    set levels {}
    for {set index 0} {$index < [llength $steps]} {incr index} {
        lappend applied [format %.4f [expr {1e3 * ([dict get $values step_before$index] - [dict get $values step_during$index])}]]
        lappend levels [dict get $values step_data$index]
    }
    return [measure::threshold $applied [measure::bits $levels $vdd]]
}

proc require_done {values} {
    global vdd calibration_time
    if {[dict get $values done_level] < 0.5 * $vdd} {
        puts stderr "calibration was not done [expr {$calibration_time * 1e6}] us after start"
        exit 1
    }
}

set calibration [measure::read_values [bench::finish $calibration_run] [concat $code_names output_mean reference_mean]]
require_done $calibration
set code [code_of $calibration]
set held_run [bench::start threshold_held [deck $code $points [concat $measures $trim_measures $mean_measures] $stop]]

set untrimmed [measure::read_values [bench::finish $untrimmed_run] [concat $names $trim_names]]
set held [measure::read_values [bench::finish $held_run] [concat $names $trim_names output_mean reference_mean]]

foreach {label values expected} [list untrimmed $untrimmed 21 held $held $code] {
    if {[code_of $values end_level] != $expected} {
        puts stderr "the $label run ends at code [code_of $values end_level], not $expected"
        exit 1
    }
}
proc difference_of {values} {
    return [expr {[dict get $values output_mean] - [dict get $values reference_mean]}]
}
set settling [expr {1e3 * abs([difference_of $held] - [difference_of $calibration]) / 20.0}]
puts "code = $code"
puts "threshold_mv = [threshold_of $held]"
puts "untrimmed_mv = [threshold_of $untrimmed]"
puts [format "trim_settling_mv = %.4f" $settling]
