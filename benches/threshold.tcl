#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench.tcl]
source [file join $root benches measure.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set reset_release 1e-6
set start_time 3e-6
set start_end 8e-6

# TRIALS
# Each trial is a transient of its own from the operating point at the code
# under test: a downward step at amp_in 1.0 us in, held for 0.6 us and decided
# on the clock edge at 1.5 us. A first clock cycle has passed by then, so the
# comparator's kicks are as in steady operation. Trials in one record disturb
# each other: the pseudo-resistor conducts unevenly on the two sides of a step
# and its balancing pulse, and a search in one record read up to 0.35 mV low.
set step_at 1.0e-6
set step_length 0.6e-6
set settle 0.5e-6
set trial_stop 1.95e-6

# SEARCH RANGES
# The search tries lowest + c * resolution for codes c from 1 to 2^bits - 1, in
# mV. The held range covers the trim window with room on both sides, and its
# operating point record stands for a step of zero. The untrimmed range covers
# the spread of the untrimmed samples at the coarser resolution that a spread
# needs, which saves two trials a sample.
array set range {
    held      {0.0 0.05 7}
    untrimmed {0.0 0.2 5}
}

# MEANS
# The comparator input difference is averaged over one clock period: 12 us after
# the end of the search in the calibrating run, and from the operating point at
# the code found in the held run. trim_settling_mv is their difference.
proc mean_measures {command from} {
    set lines {}
    foreach {name node} {output_mean v(xbb.amp_out) reference_mean v(xbb.ref_in)} {
        lappend lines [format "$command tran %s avg %s from=%.9g to=%.9g" $name $node $from [expr {$from + 1e-6}]]
    }
    return $lines
}

proc level_measures {prefix at} {
    set lines {}
    set names {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines [format ".meas tran %s%d find v(trim%d) at=%.9g" $prefix $bit $bit $at]
        lappend names $prefix$bit
    }
    return [list $lines $names]
}

# RECEIVER
# The step reaches amp_in through 1 nF, so the detector still sets the DC level
# and loads the node as in the receiver.
proc receiver_lines {} {
    global reset_release
    set lines [bench::models]
    lappend lines \
        {*}[bench::receiver_sources 0.5u] \
        [format "vreset reset_source 0 pwl(0 0 %.9g 0 %.9g \{vdig\})" $reset_release [expr {$reset_release + 5e-9}]] \
        "rreset reset_source rst_n 1k" \
        "rport port 0 50" \
        "xmatch port rf_in rf_bias rf_match" \
        "xfe rf_in rf_bias ibias_det amp_in vdd 0 front_end" \
        "xbb amp_in ibias_det iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 baseband" \
        "rstep step_source step_node 50" \
        "cstep step_node amp_in 1n"
    return $lines
}

# CALIBRATING RUN
# The calibration logic searches the trim code after reset, and the run goes on
# for 12 us after the search has ended, so that its mean shows any slow node
# that the last codes left behind.
proc calibration_deck {end} {
    global start_time start_end
    lassign [level_measures trim_level [expr {$end - 0.1e-6}]] code_measures
    set lines [receiver_lines]
    lappend lines \
        {*}[bench::inline [list ".include benches/cosim.inc"]] \
        [format "vstart start_source 0 pwl(0 0 %.9g 0 %.9g \{vdig\} %.9g \{vdig\} %.9g 0)" \
            $start_time [expr {$start_time + 5e-9}] $start_end [expr {$start_end + 5e-9}]] \
        "rstart start_source start 1k" \
        "xlogic clk rst_n start data trim4 trim3 trim2 trim1 trim0 done saturated vdd 0 calibration_logic" \
        "vstep step_source 0 0" \
        ".save v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xbb.amp_out) v(xbb.ref_in)" \
        [format ".tran 10n %.9g 0 200n" [expr {$end + 0.1e-6}]] \
        [format ".meas tran done_level find v(done) at=%.9g" [expr {$end - 0.1e-6}]] \
        {*}$code_measures \
        {*}[mean_measures .meas [expr {$end - 1e-6}]]
    return $lines
}

# SEARCH RUN
# A successive-approximation search in ngspice's control language, one trial a
# transient, with the code held by static sources. The logic cannot sit in these
# runs, since Icarus in d_cosim runs once a session, so its input bridges stand
# alone on the same nets: without them the simulated comparator decides up to
# 0.3 mV (input referred) apart at reltol=1e-4.
proc search_deck {label code} {
    global range step_at step_length settle trial_stop
    lassign $range($label) lowest resolution search_bits
    set lines [receiver_lines]
    lappend lines \
        {*}[bench::static_code $code {{vdig}}] \
        "vstart start 0 0" \
        "ainputs \[%vd(clk 0) %vd(rst_n 0) %vd(start 0) %vd(data 0)\] \[clk_d rst_n_d start_d comp_d\] logic_inputs" \
        ".model logic_inputs adc_bridge in_low=\{vdd/2\} in_high=\{vdd/2\}" \
        [format "vstep step_source 0 pulse(0 0 %.9g 5n 5n %.9g 1)" $step_at $step_length] \
        ".csparam supply=\{vdd\}" \
        ".control" \
        "save v(amp_in) v(data) v(xbb.amp_out) v(xbb.ref_in)" \
        "let half = supply / 2" \
        "let code = 0" \
        "let bit = [expr {1 << ($search_bits - 1)}]" \
        "let trial = 1"

    # The held run first records its operating point with no step. The search's
    # vectors are made before any transient, in the constant plot, which every
    # later plot can read.
    if {$label eq "held"} {
        lappend lines \
            [format "tran 10n %.9g 0 200n" [expr {$step_at + 1e-6}]] \
            {*}[mean_measures meas $step_at] \
            {*}[trial_lines 0]
    }
    lappend lines \
        "while bit >= 1" \
        "let volts = -1e-3 * ($lowest + $resolution * (code + bit))" \
        [format "alter @vstep\[pulse\] = \[ 0 \$&volts %.9g 5n 5n %.9g 1 \]" $step_at $step_length] \
        [format "tran 10n %.9g 0 200n" $trial_stop] \
        {*}[trial_lines {$&trial}] \
        "if decision < half" \
        "let code = code + bit" \
        "end" \
        "let bit = bit / 2" \
        "let trial = trial + 1" \
        "end" \
        "rusage totiter" \
        ".endc"
    return $lines
}

# The applied step is read at amp_in, and the decision on the latch half a clock
# period after the edge.
proc trial_lines {index} {
    global step_at settle
    return [list \
        [format "meas tran before find v(amp_in) at=%.9g" [expr {$step_at - 5e-9}]] \
        [format "meas tran during find v(amp_in) at=%.9g" [expr {$step_at + $settle - 5e-9}]] \
        [format "meas tran decision find v(data) at=%.9g" [expr {$step_at + $settle + 0.4e-6}]] \
        "let applied = 1e3 * (before - during)" \
        "echo \"applied$index = \$&applied\"" \
        "echo \"decision$index = \$&decision\""]
}

# JUDGING
proc code_of {values prefix} {
    global vdd
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set code [expr {2 * $code + ([dict get $values $prefix$bit] > 0.5 * $vdd)}]
    }
    return $code
}

proc trial_names {label} {
    global range
    set search_bits [lindex $range($label) 2]
    set names {}
    for {set trial [expr {$label eq "held" ? 0 : 1}]} {$trial <= $search_bits} {incr trial} {
        lappend names applied$trial decision$trial
    }
    return $names
}

proc threshold_of {values label} {
    global vdd range
    set applied {}
    set levels {}
    foreach {name decision} [trial_names $label] {
        lappend applied [dict get $values $name]
        lappend levels [dict get $values $decision]
    }
    return [measure::bracket $applied [measure::bits $levels $vdd] [lindex $range($label) 1]]
}

proc difference_of {values} {
    return [expr {[dict get $values output_mean] - [dict get $values reference_mean]}]
}

# RUNS
# Every run starts from the operating point, one session each, in the same
# mismatch sample. The calibrating run and the untrimmed search at the nominal
# code run side by side, then the held search at the code found.
set calibration_end 43e-6
set calibration_run [bench::start threshold_calibration [calibration_deck $calibration_end]]
set untrimmed_run [bench::start threshold_untrimmed [search_deck untrimmed 21]]

lassign [level_measures trim_level 0] -> code_names
set calibration [measure::read_values [bench::finish $calibration_run] [concat done_level $code_names output_mean reference_mean]]
if {[dict get $calibration done_level] < 0.5 * $vdd} {
    puts stderr "calibration was not done [expr {($calibration_end - $start_time) * 1e6}] us after start"
    exit 1
}
set code [code_of $calibration trim_level]
set held_run [bench::start threshold_held [search_deck held $code]]

set untrimmed [measure::read_values [bench::finish $untrimmed_run] [trial_names untrimmed]]
set held [measure::read_values [bench::finish $held_run] [concat [trial_names held] output_mean reference_mean]]

# Referred to the amplifier input by the design gain of 20
set settling [expr {1e3 * abs([difference_of $held] - [difference_of $calibration]) / 20.0}]
puts "code = $code"
puts [format "threshold_mv = %.3f" [threshold_of $held held]]
puts [format "untrimmed_mv = %.3f" [threshold_of $untrimmed untrimmed]]
puts [format "trim_settling_mv = %.4f" $settling]
