package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

proc case {name} {
    global root
    set channel [open [file join $root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set names {sample_lead0 sample_lead1 sample_bit0 sample_bit1 sample_bit2}

# NGSPICE OUTPUT
test read-known {five samples read back} -body {
    set values [measure::read_values [case decode_run.log] $names]
    list [dict get $values sample_lead1] [dict get $values sample_bit2]
} -result {2.100000e-03 1.800100e+00}

test read-failed-measure {a failed measure is an error} -body {
    measure::read_values [case decode_failed_measure.log] $names
} -returnCodes error -match glob -result {*sample_bit0 failed*}

test read-garbled {a value that is not a number is an error} -body {
    measure::read_values [case decode_garbled.log] $names
} -returnCodes error -match glob -result {*not a number*}

test read-missing {a name never printed is an error} -body {
    measure::read_values [case decode_run.log] [list {*}$names sample_bit3]
} -returnCodes error -result {sample_bit3 was not printed}

test read-empty {empty output is an error} -body {
    measure::read_values "" $names
} -returnCodes error -match glob -result {*was not printed}

# BITS AND ERRORS
test bits-known {levels judged at half the supply} -body {
    measure::bits {0.0012 0.0021 1.7998 0.0008 1.8001} 1.8
} -result {0 0 1 0 1}

test bits-half-supply {a level just under half the supply is 0, just over is 1} -body {
    measure::bits {0.89 0.91} 1.8
} -result {0 1}

test bits-low-supply {the decision point follows the supply} -body {
    measure::bits {0.85 0.85} 1.62
} -result {1 1}

test bits-garbled {a garbled level is an error} -body {
    measure::bits {0.1 x1.8} 1.8
} -returnCodes error -match glob -result {*not a number*}

test bits-none {no levels is an error} -body {
    measure::bits {} 1.8
} -returnCodes error -result {no levels to judge}

test errors-none {the pattern decoded right} -body {
    measure::bit_errors {0 0 1 0 1} {0 0 1 0 1}
} -result 0

test errors-swapped {a swapped pair counts twice} -body {
    measure::bit_errors {0 0 0 1 1} {0 0 1 0 1}
} -result 2

test errors-lead {a lead sample that reads 1 counts} -body {
    measure::bit_errors {1 0 1 0 1} {0 0 1 0 1}
} -result 1

test errors-length {a short record is an error} -body {
    measure::bit_errors {0 1 0 1} {0 0 1 0 1}
} -returnCodes error -match glob -result {*4 bits against 5*}

test errors-garbled {a bit that is not 0 or 1 is an error} -body {
    measure::bit_errors {0 0 1 z 1} {0 0 1 0 1}
} -returnCodes error -match glob -result {*neither 0 nor 1*}

# SAMPLE TIMES
test edges-early {nearest sample 1.55 us into each 4 us bit after a 2 us lead} -body {
    set result {}
    foreach edge [measure::sample_edges 2e-6 4e-6 3 1.55e-6 1e-6] {
        lappend result [lindex $edge 0] [format %.4g [lindex $edge 1]]
    }
    set result
} -result {lead 5.5e-07 lead 1.55e-06 bit 3.55e-06 bit 7.55e-06 bit 1.155e-05}

test edges-late {nearest sample 2.45 us into each bit} -body {
    set result {}
    foreach edge [measure::sample_edges 2e-6 4e-6 3 2.45e-6 1e-6] {
        lappend result [lindex $edge 0] [format %.4g [lindex $edge 1]]
    }
    set result
} -result {lead 4.5e-07 lead 1.45e-06 bit 4.45e-06 bit 8.45e-06 bit 1.245e-05}

test edges-outside {an offset outside the bit is an error} -body {
    measure::sample_edges 2e-6 4e-6 3 4.5e-6 1e-6
} -returnCodes error -match glob -result {*inside the bit*}

test edges-garbled {a garbled time is an error} -body {
    measure::sample_edges 2e-6 4us 3 1.55e-6 1e-6
} -returnCodes error -match glob -result {*not a number*}

# THRESHOLD
# Trials as a successive-approximation search of seven bits leaves them, 0.1 apart.
test bracket-known {the smallest step that flips, in search order} -body {
    measure::bracket {6.4 3.2 1.6 2.4 2.8 3.0 2.9} {1 1 0 0 0 1 1} 0.1
} -result 2.9

test bracket-other {a second known answer, one step higher} -body {
    measure::bracket {6.4 3.2 1.6 2.4 2.8 3.0 2.9} {1 1 0 0 0 1 0} 0.1
} -result 3.0

test bracket-order {the same trials in the opposite order give the same threshold} -body {
    measure::bracket {2.9 3.0 2.8 2.4 1.6 3.2 6.4} {1 1 0 0 0 1 1} 0.1
} -result 2.9

test bracket-wrong-sign {a step of the wrong sign that flips, against a larger one that does not, is an error} -body {
    measure::bracket {-1.6 -0.8 1.6 3.2} {1 1 0 0} 0.1
} -returnCodes error -match glob -result {the step -1.6 flips*larger step 3.2 does not}

test bracket-never {a comparator that never flips gives no threshold} -body {
    measure::bracket {3.2 4.8 5.6 6.0} {0 0 0 0} 0.1
} -returnCodes error -match glob -result {no step up to 6.0*}

test bracket-below {a comparator that flips at every step gives no threshold} -body {
    measure::bracket {3.2 1.6 0.8 0.4} {1 1 1 1} 0.1
} -returnCodes error -match glob -result {*smallest step 0.4 already flips*}

test bracket-open {a search that stops two resolutions short of closing is an error} -body {
    measure::bracket {3.2 1.6 2.4 2.8 3.0} {1 0 0 0 1} 0.1
} -returnCodes error -match glob -result {*did not close*2.8 and 3.0}

test bracket-resolution {the known trials judged at half their resolution do not close} -body {
    measure::bracket {6.4 3.2 1.6 2.4 2.8 3.0 2.9} {1 1 0 0 0 1 1} 0.05
} -returnCodes error -match glob -result {*did not close*}

test bracket-length {steps and decisions of unequal length are an error} -body {
    measure::bracket {0.5 1.0 1.5} {0 1} 0.1
} -returnCodes error -match glob -result {*3 steps against 2*}

test bracket-garbled {a garbled decision is an error} -body {
    measure::bracket {0.5 1.0 1.5} {0 x 1} 0.5
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test bracket-garbled-step {a garbled step is an error} -body {
    measure::bracket {0.5 1.0mV 1.5} {0 0 1} 0.5
} -returnCodes error -match glob -result {*not a number*}

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

# MISSED WAKE
test missed-wake-half {a 1 sampled at the threshold is missed half the time} -body {
    format %.6f [measure::missed_wake {3e-3} {1} 3e-3 0.2e-3]
} -result 0.500000

test missed-wake-one-sigma {a 1 one sigma above and a 0 one sigma below the threshold} -body {
    format %.5f [measure::missed_wake {4e-3 2e-3} {1 0} 3e-3 1e-3]
} -result 0.29194

test missed-wake-sign {a 0 sampled high is a miss, a 1 sampled high is not} -body {
    list [format %.4f [measure::missed_wake {5e-3} {0} 3e-3 1e-3]] [format %.4f [measure::missed_wake {5e-3} {1} 3e-3 1e-3]]
} -result {0.9772 0.0228}

test missed-wake-worst-order {the worst phase is found in either order} -body {
    set early {4e-3 0.0}
    set late {3e-3 0.0}
    list [format %.4f [measure::missed_wake_worst [list $early $late] {1 0} 3e-3 1e-3]] \
        [format %.4f [measure::missed_wake_worst [list $late $early] {1 0} 3e-3 1e-3]]
} -result {0.5007 0.5007}

test missed-wake-length {samples and pattern of unequal length are an error} -body {
    measure::missed_wake {3e-3 1e-3} {1} 3e-3 1e-3
} -returnCodes error -result {2 samples for a pattern of 1 bits}

test missed-wake-garbled {a sample that is not a number is an error} -body {
    measure::missed_wake {nan} {1} 3e-3 1e-3
} -returnCodes error -match glob -result {*not a number*}

test missed-wake-sigma {a sigma of zero is an error} -body {
    measure::missed_wake {4e-3} {1} 3e-3 0
} -returnCodes error -result {sigma must be positive: 0}

cleanupTests
