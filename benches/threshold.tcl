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

# TWO RUNS
# The trimmed and the untrimmed staircase run as two sessions from the operating
# point, in parallel. In one record, the large steps that close the first staircase
# leave charge on the amplifier's gate through the pseudo-resistor, which conducts
# unevenly on the two sides of a balanced pulse, and shift the second by a millivolt.
set start_time 3e-6
set start_end 8e-6
set staircase_start [expr {$start_time + $calibration_time}]
lassign [staircase step $staircase_start $steps] points measures names stop
set points [list 0 0 {*}$points]

lappend measures [format ".meas tran done_level find v(done) at=%.9g" [expr {$staircase_start - 1e-7}]]
lappend names done_level
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend measures [format ".meas tran trim_level%d find v(trim%d) at=%.9g" $bit $bit [expr {$stop - 1e-7}]]
    lappend names trim_level$bit
}

# DECK
# The step reaches amp_in through 1 nF, so the detector still sets the DC level
# and loads the node as in the receiver.
proc deck {calibrate} {
    global root reset_release start_time start_end points measures stop
    set start [expr {$calibrate ? [format "pwl(0 0 %.9g 0 %.9g \{vdig\} %.9g \{vdig\} %.9g 0)" \
        $start_time [expr {$start_time + 5e-9}] $start_end [expr {$start_end + 5e-9}]] : 0}]
    set lines [bench::models]
    lappend lines \
        ".include \"[file join $root tcl receiver.spice]\"" \
        ".include \"[file join $root benches rf_match.inc]\"" \
        {*}[bench::inline [list ".include benches/cosim.inc"]] \
        "vsupply vdd 0 \{vdd\}" \
        "iref vdd iref 20n" \
        "vclock clock_source 0 pulse(0 \{vdig\} 0.5u 5n 5n 495n 1u)" \
        "rclock clock_source clk 1k" \
        [format "vreset reset_source 0 pwl(0 0 %.9g 0 %.9g \{vdig\})" $reset_release [expr {$reset_release + 5e-9}]] \
        "rreset reset_source rst_n 1k" \
        "vstart start_source 0 $start" \
        "rstart start_source start 1k" \
        "xlogic clk rst_n start data trim4 trim3 trim2 trim1 trim0 done saturated vdd 0 calibration_logic" \
        "rport port 0 50" \
        "xmatch port rf_in rf_bias rf_match" \
        "xfe rf_in rf_bias ibias_det amp_in vdd 0 front_end" \
        "xbb amp_in ibias_det iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 baseband" \
        "vstep step_source 0 pwl([join $points { }])" \
        "rstep step_source step_node 50" \
        "cstep step_node amp_in 1n" \
        ".save v(amp_in) v(data) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)" \
        [format ".tran 10n %.9g 0 200n" $stop] \
        {*}$measures
    return $lines
}

set trimmed_run [bench::start threshold_trimmed [deck 1]]
set untrimmed_run [bench::start threshold_untrimmed [deck 0]]
set trimmed [measure::read_values [bench::finish $trimmed_run] $names]
set untrimmed [measure::read_values [bench::finish $untrimmed_run] $names]

# JUDGING
proc code_of {values} {
    global vdd
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set code [expr {2 * $code + ([dict get $values trim_level$bit] > 0.5 * $vdd)}]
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

if {[dict get $trimmed done_level] < 0.5 * $vdd} {
    puts stderr "calibration was not done [expr {$calibration_time * 1e6}] us after start"
    exit 1
}
if {[code_of $untrimmed] != 21} {
    puts stderr "the untrimmed run holds code [code_of $untrimmed], not the nominal 21"
    exit 1
}
puts "code = [code_of $trimmed]"
puts "threshold_mv = [threshold_of $trimmed]"
puts "untrimmed_mv = [threshold_of $untrimmed]"
