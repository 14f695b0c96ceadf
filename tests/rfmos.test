package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rfmos.tcl]
source [file join $root tests cases rfmos_fingers.tcl]

# Relative tolerance of 1e-5 against the hand values, which carry 4 to 7
# significant digits.
proc close_to {got want} {
    expr {abs($got - $want) <= 1e-5 * abs($want) + 1e-9}
}

proc mismatches {case} {
    set device [rfmos::device [dict get $case w] [dict get $case l] [dict get $case nf] [dict get $case drain]]
    set wrong {}
    foreach key {ad as pd ps nrd nrs rg} {
        set got [dict get $device $key]
        if {![close_to $got [dict get $case $key]]} {
            lappend wrong $key $got
        }
    }
    return $wrong
}

# HAND-WORKED CASES
foreach case $rfmos_cases {
    set name "fingers-[dict get $case nf]-drain-[dict get $case drain]"
    test $name "hand-worked case $name" -body {
        mismatches $case
    } -result {}
}

test get-matches-device "get returns the device value" -body {
    close_to [rfmos::get as 6 0.3 4 outer] 0.84
} -result 1

# REJECTIONS
set rejected {
    missing-width    {}
    empty-width      {{} 0.3 4}
    zero-fingers     {6 0.3 0}
    negative-fingers {6 0.3 -2}
    fraction-fingers {6 0.3 2.5}
    text-fingers     {6 0.3 four}
    text-width       {6u 0.3 4}
    text-length      {6 abc 4}
    bad-drain        {6 0.3 4 middle}
}
foreach {name arguments} $rejected {
    test reject-$name "rejects $name" -body {
        rfmos::device {*}$arguments
    } -returnCodes error -match glob -result "rfmos: *"
}

test reject-get-drain "get passes the drain check through" -body {
    rfmos::get ad 6 0.3 4 source
} -returnCodes error -match glob -result "rfmos: *"

# SUMMARY
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
