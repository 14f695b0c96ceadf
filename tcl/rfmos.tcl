# Diffusion areas, perimeters, squares and gate resistance of a multifinger
# MOS device, following "Implementation of a sub micron multifinger RF CMOS
# model in ADS cadence environment using spectre simulator" (slides 4 to 15).
namespace eval rfmos {
    # SKY130 periphery rules, as coded in the kit's Magic technology file (um)
    variable contact_width   0.17   ;# licon.1
    variable contact_to_gate 0.055  ;# licon.11
    variable diff_enclosure  0.04   ;# licon.5a

    # Poly sheet and poly contact resistance, from the extraction section of
    # the kit's Magic technology file (allpolynonres, contact pc)
    variable poly_sheet   48.2      ;# ohm/square
    variable poly_contact 152.0     ;# ohm per contact

    # STRIP LENGTHS
    # An inner strip has a gate on both sides of its contact. An outer strip
    # has the gate on one side and the diffusion enclosure on the other.
    # licon.5c asks for 0.06 um in one direction, which the strip ends meet.
    variable inner_strip [expr {$contact_width + 2 * $contact_to_gate}]
    variable outer_strip [expr {$contact_to_gate + $contact_width + $diff_enclosure}]
}

proc rfmos::check_number {name value} {
    if {$value eq ""} {
        return -code error "rfmos: $name is missing or empty"
    }
    if {![string is double -strict $value]} {
        return -code error "rfmos: $name \"$value\" is not a number"
    }
    if {$value <= 0} {
        return -code error "rfmos: $name must be positive, got $value"
    }
}

# STRIP COUNTS
# Returns {outer inner} strip counts of the drain and of the source.
proc rfmos::strips {nf drain} {
    if {$nf % 2} {
        set half [expr {($nf - 1) / 2}]
        set near [list 1 $half]
        set far  [list 1 $half]
    } else {
        set near [list 0 [expr {$nf / 2}]]
        set far  [list 2 [expr {$nf / 2 - 1}]]
    }
    if {$drain eq "inner"} {
        return [list $near $far]
    }
    return [list $far $near]
}

proc rfmos::device {{w ""} {l ""} {nf ""} {drain inner}} {
    variable inner_strip
    variable outer_strip
    variable contact_width
    variable contact_to_gate
    variable poly_sheet
    variable poly_contact

    check_number width $w
    check_number length $l
    if {$nf eq "" || ![string is integer -strict $nf] || $nf < 1} {
        return -code error "rfmos: finger count \"$nf\" must be an integer of 1 or more"
    }
    if {$drain ni {inner outer}} {
        return -code error "rfmos: drain side \"$drain\" must be inner or outer"
    }

    set finger [expr {double($w) / $nf}]
    lassign [strips $nf $drain] drain_strips source_strips

    # The kit's BSIM4 models use permod = 1, so the perimeter includes the
    # gate edge and each strip counts its whole outline.
    set result [dict create]
    foreach {area perimeter squares counts} [list ad pd nrd $drain_strips as ps nrs $source_strips] {
        lassign $counts outer inner
        dict set result $area [expr {$finger * ($outer * $outer_strip + $inner * $inner_strip)}]
        dict set result $perimeter [expr {2 * $outer * ($finger + $outer_strip) + 2 * $inner * ($finger + $inner_strip)}]

        # Every finger has one gate edge on each terminal, so the squares from
        # contact centre to gate edge are the same for source and drain.
        dict set result $squares [expr {($contact_width / 2 + $contact_to_gate) / double($w)}]
    }

    # GATE RESISTANCE
    # Each finger is a distributed line contacted at one end through one poly
    # contact, and the fingers are in parallel.
    set line [expr {$poly_sheet * $finger / (3.0 * $l)}]
    dict set result rg [expr {($line + $poly_contact) / $nf}]
    return $result
}

proc rfmos::get {key w l nf {drain inner}} {
    set values [device $w $l $nf $drain]
    if {![dict exists $values $key]} {
        return -code error "rfmos: unknown key \"$key\""
    }
    return [dict get $values $key]
}
