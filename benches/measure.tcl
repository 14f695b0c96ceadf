namespace eval measure {}

proc measure::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return -code error "$what is not a number: '$value'"
    }
    return $value
}

# NGSPICE OUTPUT
# Every name must be printed exactly once as "name = number". A failed .meas
# keeps its old value in ngspice, so a "failed" line for the name is an error too.
proc measure::read_values {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names} {
                if {[dict exists $values $name]} {
                    return -code error "$name is printed twice"
                }
                dict set values $name [measure::number $value $name]
            }
        }
        if {[regexp -nocase {^\s*(?:error:\s*measure\s+|\.?meas\S*\s+\S+\s+)(\S+).*failed} $line -> name]} {
            if {[string tolower $name] in $names} {
                return -code error "the measure $name failed"
            }
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            return -code error "$name was not printed"
        }
    }
    return $values
}

# BITS FROM LEVELS
proc measure::bits {levels supply} {
    measure::number $supply supply
    if {$supply <= 0} {
        return -code error "supply must be positive: $supply"
    }
    if {[llength $levels] == 0} {
        return -code error "no levels to judge"
    }
    set bits {}
    foreach level $levels {
        measure::number $level level
        lappend bits [expr {$level > 0.5 * $supply ? 1 : 0}]
    }
    return $bits
}

proc measure::bit_errors {decoded expected} {
    if {[llength $decoded] != [llength $expected] || [llength $expected] == 0} {
        return -code error "decoded [llength $decoded] bits against [llength $expected] expected"
    }
    set errors 0
    foreach got $decoded want $expected {
        if {$got ni {0 1} || $want ni {0 1}} {
            return -code error "a bit is neither 0 nor 1: '$got' against '$want'"
        }
        incr errors [expr {$got != $want}]
    }
    return $errors
}

# SAMPLE TIMES
# The clock edge nearest mid-bit lies offset into each bit; the lead before the
# first bit is sampled at every edge that falls inside it.
proc measure::sample_edges {lead bit_time bits offset period} {
    foreach {value what} [list $lead lead $bit_time "bit time" $offset offset $period period] {
        measure::number $value $what
    }
    if {$offset < 0 || $offset >= $bit_time || $period <= 0} {
        return -code error "offset $offset must lie inside the bit and the period must be positive"
    }
    set edges {}
    set first [expr {fmod($offset, $period)}]
    for {set edge $first} {$edge < $lead - 1e-12} {set edge [expr {$edge + $period}]} {
        lappend edges [list lead [expr {$edge}]]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend edges [list bit [expr {$lead + $bit * $bit_time + $offset}]]
    }
    return $edges
}

# THRESHOLD FROM A SEARCH
# Trials come in any order. The threshold is the smallest step that flips the
# comparator, once the largest step that does not flip lies within one and a
# half resolutions below it.
proc measure::bracket {steps decisions resolution} {
    measure::number $resolution resolution
    if {$resolution <= 0} {
        return -code error "resolution must be positive: $resolution"
    }
    if {[llength $steps] != [llength $decisions] || [llength $steps] < 2} {
        return -code error "[llength $steps] steps against [llength $decisions] decisions"
    }
    set flipped {}
    set held {}
    foreach step $steps decision $decisions {
        measure::number $step step
        if {$decision ni {0 1}} {
            return -code error "a decision is neither 0 nor 1: '$decision'"
        }
        lappend [expr {$decision ? "flipped" : "held"}] $step
    }
    if {[llength $flipped] == 0} {
        return -code error "no step up to [tcl::mathfunc::max {*}$held] flips the comparator"
    }
    if {[llength $held] == 0} {
        return -code error "the smallest step [tcl::mathfunc::min {*}$flipped] already flips the comparator"
    }
    set lowest_flip [tcl::mathfunc::min {*}$flipped]
    set highest_held [tcl::mathfunc::max {*}$held]
    if {$highest_held >= $lowest_flip} {
        return -code error "the step $lowest_flip flips the comparator but the larger step $highest_held does not"
    }
    if {$lowest_flip - $highest_held > 1.5 * $resolution} {
        return -code error "the search did not close: no step was tried between $highest_held and $lowest_flip"
    }
    return $lowest_flip
}

# MISSED WAKE
# A wake pattern is missed when any bit is judged wrongly. With Gaussian noise
# sigma, a 1 sampled at s falls below the threshold with Q((s - threshold) /
# sigma) and a 0 rises above it with Q((threshold - s) / sigma).
proc measure::missed_wake {signals pattern threshold sigma} {
    package require math::special
    if {[llength $signals] != [llength $pattern] || [llength $pattern] == 0} {
        return -code error "[llength $signals] samples for a pattern of [llength $pattern] bits"
    }
    measure::number $threshold threshold
    if {[measure::number $sigma sigma] <= 0} {
        return -code error "sigma must be positive: $sigma"
    }
    set kept 1.0
    foreach signal $signals bit $pattern {
        measure::number $signal sample
        switch -- $bit {
            1 {set margin [expr {$signal - $threshold}]}
            0 {set margin [expr {$threshold - $signal}]}
            default {return -code error "pattern bit '$bit' is not 0 or 1"}
        }
        set kept [expr {$kept * (1.0 - 0.5 * [math::special::erfc [expr {$margin / ($sigma * sqrt(2.0))}]])}]
    }
    return [expr {1.0 - $kept}]
}

# The worst of the clock phases, each a list of samples
proc measure::missed_wake_worst {phases pattern threshold sigma} {
    if {[llength $phases] == 0} {
        return -code error "no clock phase given"
    }
    set worst 0.0
    foreach signals $phases {
        set worst [expr {max($worst, [measure::missed_wake $signals $pattern $threshold $sigma])}]
    }
    return $worst
}
