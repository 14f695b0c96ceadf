# PITCHES
set track_pitch 0.6
set trunk_pitch 1.0
set margin 0.7
set cursor 0
set row_right 0

# The kit's MOS generator centres its cell on the guard ring and moves the
# diffusion away from the gate contact. These offsets are taken from it.
# Magic's bounding box of the cell lies 0.18 um outside the ring.
array set ring_height {p 0.74 n 0.715}
array set diff_shift {p 0.18 n 0.155}
array set pad_offset {p 0.32 n 0.275}
set bbox_margin 0.18

proc um {value} {
    format %.3fum $value
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# CHANNELS
# A channel is a stack of metal 2 tracks, one for each key. A key is a net
# name, or net/suffix for a second track of that net in the same channel.
# A key that no terminal uses (gap) leaves its track empty, which keeps
# amp_out, gn and gp clear of the tracks beside them. A net/jumper track
# takes no trunk and reaches its net through a jumper.
proc channel {name keys {space 0}} {
    global cursor track_pitch margin track span
    if {$space == 0} {set space $margin}
    set y [expr {$cursor - $space}]
    foreach key $keys {
        set track($name,$key) $y
        set span($name,$key) {}
        set y [expr {$y - $track_pitch}]
    }
    set cursor [expr {$y + $track_pitch - $space}]
}

# Vertical from a terminal to its track, ending in a via stack
proc drop {layer width x y channel key} {
    global track span
    set ty $track($channel,$key)
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y, $ty) - 0.13}] [expr {$x + $h}] [expr {max($y, $ty) + 0.13}]
    if {$layer eq "metal1"} {
        via metal1 $x $ty 0.32
        via via1 $x $ty 0.26
    } else {
        via via3 $x $ty 0.4
        via metal3 $x $ty 0.5
        via via2 $x $ty 0.4
    }
    lappend span($channel,$key) $x
}

# TRANSISTOR ROWS
proc ring_half {l nf} {
    expr {$nf * ($l + 0.29) / 2.0 + 0.655}
}

# A device {name type w l nf gate source drain}, or {name type w l nf gate
# strips} with a net for each diffusion strip from left to right. A gate or
# strip named - is left for the block's own wiring, and a dummy has all its
# terminals on the rail. Gates face the gate channel, diffusions the other.
proc strips {spec rail} {
    lassign $spec name type w l nf gate source drain
    if {[string match dummy* $name]} {
        return [lrepeat [expr {$nf + 1}] $rail]
    }
    if {[llength $spec] == 7} {
        return $source
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return $strips
}

# The device's strips and pads are kept in shape(NAME) for the block's wiring.
proc unit {spec xc yc gate_up gate_channel sd_channel rail} {
    global ring_height bbox_margin diff_shift pad_offset shape
    lassign $spec name type w l nf gate
    set kind [string index $type 0]
    set dummy [string match dummy* $name]
    set strips [strips $spec $rail]

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 \
        topc $gate_up botc [expr {!$gate_up}]
    select cell $name
    set half_x [expr {[ring_half $l $nf] + $bbox_margin}]
    set half_y [expr {$w / 2.0 + $ring_height($kind) + $bbox_margin}]
    move to [expr {$xc - $half_x}]um [expr {$yc - $half_y}]um
    select clear

    set dir [expr {$gate_up ? 1 : -1}]
    set pitch [expr {$l + 0.29}]
    set x0 [expr {$xc - $nf * $pitch / 2.0}]
    set yd [expr {$yc - $dir * $diff_shift($kind)}]
    set pad_y [expr {$yd + $dir * ($w / 2.0 + $pad_offset($kind))}]
    set end_y [expr {$yd - $dir * $w / 2.0}]
    set gx [expr {$x0 + $pitch / 2.0}]
    set pad_half [expr {max($l / 2.0 - 0.02, 0.48)}]
    set shape($name) [list $x0 $pitch $nf $yd $pad_y $end_y $dir $w]

    # Gate pads of the fingers joined on metal 1
    if {$nf > 1 && $gate ne "-"} {
        rect metal1 [expr {$gx - $pad_half}] [expr {$pad_y - 0.115}] \
            [expr {$x0 + ($nf - 0.5) * $pitch + $pad_half}] [expr {$pad_y + 0.115}]
    }
    if {$dummy} {
        rect metal1 [expr {$x0 - 0.13}] [expr {min($pad_y, $yd) - 0.115}] \
            [expr {$x0 + $nf * $pitch + 0.13}] [expr {max($pad_y, $yd) + 0.115}]
    } elseif {$gate ne "-"} {
        drop metal1 0.26 $gx $pad_y $gate_channel $gate
    }

    set k 0
    foreach net $strips {
        if {$net ne "-"} {
            drop metal1 0.26 [expr {$x0 + $k * $pitch}] $end_y $sd_channel $net
        }
        incr k
    }

    # Source strap to the ring on local interconnect ties the body
    if {[lindex $strips 0] eq $rail} {
        set h [expr {min($w / 2.0, 0.2)}]
        rect locali [expr {$xc - [ring_half $l $nf] + 0.1}] [expr {$yd - $h}] $x0 [expr {$yd + $h}]
    }
}

# A row of units with shared guard rings from the left edge x0, or on a fixed
# pitch {pitch offset}. The channel below the row is laid out first, so both
# channels are known. Returns the row's right edge.
proc row {units gate_up above below keys rail {fixed {}} {x0 0}} {
    global cursor ring_height bbox_margin row_right
    set half 0
    foreach spec $units {
        lassign $spec name type w
        set half [expr {max($half, $w / 2.0 + $ring_height([string index $type 0]) + $bbox_margin)}]
    }
    set yc [expr {$cursor - $half}]
    set cursor [expr {$yc - $half}]
    channel $below $keys
    if {$gate_up} {
        set gate_channel $above; set sd_channel $below
    } else {
        set gate_channel $below; set sd_channel $above
    }

    set x $x0
    set i 0
    foreach spec $units {
        lassign $spec name type w l nf
        set kind [string index $type 0]
        set ring [ring_half $l $nf]
        if {$fixed ne {}} {
            set xc [expr {[lindex $fixed 1] + $i * [lindex $fixed 0]}]
        } else {
            set xc [expr {$x + $ring}]
            set x [expr {$xc + $ring - 0.17}]
        }
        unit $spec $xc $yc $gate_up $gate_channel $sd_channel $rail
        incr i
    }
    set right [expr {$xc + $ring + $bbox_margin}]
    set row_right [expr {max($row_right, $right)}]

    # Units on a fixed pitch have their own rings, so their wells are joined
    if {$fixed ne {} && $kind eq "p"} {
        rect nwell 0 [expr {$yc - $half}] $right [expr {$yc + $half}]
    }
    return $right
}

# TRACKS AND TRUNKS
# Each track runs on metal 2 over its span, and where trunk_x(side,net) is set it
# reaches that metal 3 trunk of its net too. A net/jumper track takes no trunk.
proc tracks {} {
    global track span trunk_x trunk_y
    foreach name [array names track] {
        lassign [split [lindex [split $name ,] 1] /] net suffix
        set y $track($name)
        set xs $span($name)
        foreach side [expr {$suffix eq "jumper" ? {} : {left right}}] {
            if {[info exists trunk_x($side,$net)]} {
                lappend xs $trunk_x($side,$net)
                via via2 $trunk_x($side,$net) $y 0.4
                lappend trunk_y($side,$net) $y
            }
        }
        if {$xs eq {}} continue
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
}

proc trunks {} {
    global trunk_x trunk_y
    foreach name [array names trunk_x] {
        set x $trunk_x($name)
        rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$trunk_y($name)] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$trunk_y($name)] + 0.2}]
    }
}

# MIM ARRAYS
# Each unit takes both plates up to the channel above on metal 4, where
# stacked vias reach the metal 2 tracks.
proc mim {name w xc yc channel top bottom} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    select cell $name
    move to [expr {$xc - $w / 2.0 - 0.93}]um [expr {$yc - $w / 2.0 - 0.2}]um
    select clear
    drop metal4 0.4 [expr {$xc - 0.73}] $yc $channel $top
    drop metal4 0.4 [expr {$xc + $w / 2.0 + 0.67}] $yc $channel $bottom
}

# Tracks keep 1.3 um from the bottom plates and the units 1.3 um from each
# other, for the spacing of a MIM to unrelated metal 3.
proc mim_row {w units channel keys} {
    global cursor row_right unit_x
    channel $channel $keys 1.55
    set pitch [expr {$w + 3.16}]
    set yc [expr {$cursor - $w / 2.0 - 0.2}]
    set i 0
    foreach spec $units {
        lassign $spec name top bottom
        set xc [expr {$i * $pitch + $w / 2.0 + 0.93}]
        mim $name $w $xc $yc $channel $top $bottom
        set unit_x($name) $xc
        incr i
    }
    set row_right [expr {max($row_right, $xc + $w / 2.0 + 0.93)}]
    set cursor [expr {$yc - $w / 2.0 - 0.2}]
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
