#!/usr/bin/env tclsh
# Threshold referred to the amplifier input, carrier off: first at the nominal
# code that reset leaves, then after the calibration logic has trimmed it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
source [file join $root tcl measure.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set trial 2e-6
set settle 1.5e-6
set release 1.6e-6
set reset_release 1e-6
set calibration_time 40e-6

# STEPS
# Downward steps at amp_in, in mV: 0.1 mV apart across the trim window, coarser
# outside it so that an untrimmed sample still finds its threshold.
set steps {}
foreach {from to by} {-3.0 -0.5 0.5  0.0 6.0 0.1  6.5 9.0 0.5} {
    for {set index 0} {$from + $index * $by <= $to + 1e-9} {incr index} {
        lappend steps [format %.2f [expr {$from + $index * $by}]]
    }
}

# TIMING
# Clock rising edges fall at n + 0.5 us, so each step gets its decision 1.5 us
# after it is applied and the latch is read 1.9 us after.
set untrimmed_start 4e-6
set start_time [expr {$untrimmed_start + [llength $steps] * $trial + 2e-6}]
set trimmed_start [expr {$start_time + $calibration_time}]
set stop [expr {$trimmed_start + [llength $steps] * $trial}]

set points [list 0 0]
set measures {}
set names {}
foreach {label begin} [list untrimmed $untrimmed_start trimmed $trimmed_start] {
    set index 0
    foreach step $steps {
        set at [expr {$begin + $index * $trial}]
        set volts [expr {-1e-3 * $step}]
        lappend points [format %.9g $at] 0 [format %.9g [expr {$at + 5e-9}]] $volts \
            [format %.9g [expr {$at + $release}]] $volts [format %.9g [expr {$at + $release + 5e-9}]] 0
        lappend measures \
            [format ".meas tran %s_before%d find v(amp_in) at=%.9g" $label $index [expr {$at - 5e-9}]] \
            [format ".meas tran %s_during%d find v(amp_in) at=%.9g" $label $index [expr {$at + $settle - 5e-9}]] \
            [format ".meas tran %s_data%d find v(data) at=%.9g" $label $index [expr {$at + 1.9e-6}]]
        lappend names ${label}_before$index ${label}_during$index ${label}_data$index
        incr index
    }
}
lappend measures [format ".meas tran done_level find v(done) at=%.9g" [expr {$trimmed_start - 1e-7}]]
lappend names done_level
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend measures [format ".meas tran trim_level%d find v(trim%d) at=%.9g" $bit $bit [expr {$stop - 1e-7}]]
    lappend names trim_level$bit
}

# DECK
# The step reaches amp_in through 1 nF, so the detector still sets the DC level
# and loads the node as in the receiver.
set lines [bench::models]
lappend lines \
    ".include \"[file join $root tcl receiver.spice]\"" \
    ".include \"[file join $root benches rf_match.inc]\"" \
    ".include \"[file join $root benches cosim.inc]\"" \
    "vsupply vdd 0 \{vdd\}" \
    "iref vdd iref 20n" \
    "vclock clock_source 0 pulse(0 \{vdig\} 0.5u 5n 5n 495n 1u)" \
    "rclock clock_source clk 1k" \
    [format "vreset reset_source 0 pwl(0 0 %.9g 0 %.9g \{vdig\})" $reset_release [expr {$reset_release + 5e-9}]] \
    "rreset reset_source rst_n 1k" \
    [format "vstart start_source 0 pwl(0 0 %.9g 0 %.9g \{vdig\})" $start_time [expr {$start_time + 5e-9}]] \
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
    [format ".tran 5n %.9g" $stop] \
    {*}$measures
set values [measure::read_values [bench::run threshold $lines] $names]

# JUDGING
if {[dict get $values done_level] < 0.5 * $vdd} {
    puts stderr "calibration was not done [expr {$calibration_time * 1e6}] us after start"
    exit 1
}
set code 0
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set code [expr {2 * $code + ([dict get $values trim_level$bit] > 0.5 * $vdd)}]
}
puts "code = $code"

foreach label {untrimmed trimmed} {
    set applied {}
    set levels {}
    for {set index 0} {$index < [llength $steps]} {incr index} {
        lappend applied [format %.4f [expr {1e3 * ([dict get $values ${label}_before$index] - [dict get $values ${label}_during$index])}]]
        lappend levels [dict get $values ${label}_data$index]
    }
    set threshold [measure::threshold $applied [measure::bits $levels $vdd]]
    puts "[expr {$label eq "trimmed" ? "threshold" : "untrimmed"}]_mv = $threshold"
}
