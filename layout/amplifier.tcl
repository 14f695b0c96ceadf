load amplifier -silent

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

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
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

# One unit {name type w l nf gate source drain}. A dummy has all its
# terminals on the rail. Gates face the gate channel, diffusions the other.
proc unit {spec xc yc gate_up gate_channel sd_channel rail} {
    global ring_height bbox_margin diff_shift pad_offset
    lassign $spec name type w l nf gate source drain
    set kind [string index $type 0]
    set dummy [string match dummy* $name]
    if {$dummy} {
        set gate $rail; set source $rail; set drain $rail
    }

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

    # Gate pads of the fingers joined on metal 1
    if {$nf > 1} {
        rect metal1 [expr {$gx - $pad_half}] [expr {$pad_y - 0.115}] \
            [expr {$x0 + ($nf - 0.5) * $pitch + $pad_half}] [expr {$pad_y + 0.115}]
    }
    if {$dummy} {
        rect metal1 [expr {$x0 - 0.13}] [expr {min($pad_y, $yd) - 0.115}] \
            [expr {$x0 + $nf * $pitch + 0.13}] [expr {max($pad_y, $yd) + 0.115}]
    } else {
        drop metal1 0.26 $gx $pad_y $gate_channel $gate
    }

    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        drop metal1 0.26 [expr {$x0 + $k * $pitch}] $end_y $sd_channel $net
    }

    # Source strap to the ring on local interconnect ties the body
    if {$source eq $rail} {
        set h [expr {min($w / 2.0, 0.2)}]
        rect locali [expr {$xc - [ring_half $l $nf] + 0.1}] [expr {$yd - $h}] $x0 [expr {$yd + $h}]
    }
}

# A row of units with shared guard rings, or on a fixed pitch {pitch offset}.
# The channel below the row is laid out first, so both channels are known.
proc row {units gate_up above below keys rail {fixed {}}} {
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

    set x 0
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

# PSEUDO-RESISTOR CONTROL AND TIMER PMOS
# The feedback control devices stand at the left end of their rows, near
# their trunks, and the timer at the right end, near its own. A step of start
# or the ramp of por would otherwise be coupled into picoampere nodes.
channel top {vdd ibias_feedback vctln nfb start startb tm1 por}
row {
    {MQF pfet_01v8 1 4 1 ibias_feedback vdd ibias_feedback}
    {MQS pfet_01v8 1 4 1 ibias_feedback vdd vctln}
    {MQT pfet_01v8 1 4 1 ibias_feedback vdd nfb}
    {MST1 pfet_01v8_lvt 0.42 20 1 ibias_main vdd tm1}
    {MST2 pfet_01v8_lvt 0.42 20 1 ibias_main tm1 por}
    {MIP pfet_01v8 1 2 1 por vdd start}
    {MIQ pfet_01v8 0.42 2 1 start vdd startb}
} 0 top gates {ibias_feedback ibias_main por start startb vctlp} vdd

# PMOS GATE BIAS
set units {{dummy_p1 pfet_01v8 0.42 2 1}}
for {set i 6} {$i >= 1} {incr i -1} {
    lappend units [list MRP_$i pfet_01v8 0.42 2 1 vctlp gp ibias_main]
}
lappend units {MQP pfet_01v8 0.42 2 1 vctlp ibias_main vctlp/jumper}
lappend units {MSW pfet_01v8_lvt 0.42 1 1 startb ibias_main gp}
lappend units {dummy_p2 pfet_01v8 0.42 2 1}
row $units 1 gates pgate {vdd vctlp/jumper ibias_main gap gp gap/b ibias_main/b ibias_replica} vdd

# PMOS MIRRORS, MAIN AND REPLICA INTERLEAVED
# The cascode row keeps the pitch of the row above, so that the drain and
# source verticals of both rows never share a column in the channel between.
set pitch [expr {2 * [ring_half 2 1] - 0.17}]
set offset [ring_half 2 1]
set units {{dummy_p3 pfet_01v8_lvt 1 2 1} {MPD1 pfet_01v8_lvt 1 2 1 ibias_main/b vdd xb}}
set cascodes {{dummy_p4 pfet_01v8_lvt 4 0.7 1} {MPD2 pfet_01v8_lvt 4 0.7 1 ibias_main xb ibias_main}}
for {set i 4} {$i >= 1} {incr i -1} {
    lappend units [list MP1_$i pfet_01v8_lvt 1 2 1 gp vdd xp] [list MPR1_$i pfet_01v8_lvt 1 2 1 ibias_replica vdd xr]
    lappend cascodes [list MP2_$i pfet_01v8_lvt 4 0.7 1 ibias_main xp amp_out] \
        [list MPR2_$i pfet_01v8_lvt 4 0.7 1 ibias_replica xr ref]
}
lappend units {MPDR1 pfet_01v8_lvt 1 2 1 ibias_replica vdd xbr} {dummy_p5 pfet_01v8_lvt 1 2 1}
lappend cascodes {MPDR2 pfet_01v8_lvt 4 0.7 1 ibias_replica xbr ibias_replica} {dummy_p6 pfet_01v8_lvt 4 0.7 1}
row $units 1 pgate pmid {ref vdd xb xbr ibias_main ibias_replica xr xp gap gap/b amp_out} vdd [list $pitch $offset]
row $cascodes 0 pmid ngate {ibias_main ibias_replica ref gap gn} vdd [list $pitch $offset]

# NMOS STAGES, MAIN AND REPLICA SIDE BY SIDE
# MN2 and MNR2 are split in two halves of two fingers around MN1 and MNR1.
row {
    {dummy_n1 nfet_01v8 2 1 1}
    {MNR2_a nfet_01v8 5 1 2 ref zr ref}
    {MN2_a nfet_01v8 5 1 2 ref zn amp_out}
    {MN1 nfet_01v8 2 1 1 gn vss zn}
    {MNR1 nfet_01v8 2 1 1 ref vss zr}
    {MN2_b nfet_01v8 5 1 2 ref zn amp_out}
    {MNR2_b nfet_01v8 5 1 2 ref zr ref}
    {dummy_n2 nfet_01v8 2 1 1}
} 1 ngate nmid {amp_out gap gap/b zn zr vss ref ref/b start vss/shield vctlp nfb vctln por} vss

# FEEDBACK, CONTROL AND TIMER NMOS
set units {{dummy_n3 nfet_01v8 0.42 2 1}}
for {set i 5} {$i >= 1} {incr i -1} {
    lappend units [list MQN_$i nfet_01v8 0.42 2 1 vctln ref vctln]
}
lappend units {MSF nfet_01v8 0.42 1 1 start gn amp_out} {MRF nfet_01v8 0.42 1.7 1 vctln amp_out gn}
lappend units {MQM nfet_01v8 1 4 1 nfb vss nfb/jumper} {MQK nfet_01v8 1 4 1 nfb vss vctlp/jumper} \
    {MSL nfet_01v8 0.42 8 1 ref/b vss sb} {MSB nfet_01v8 0.42 1 1 start sb ibias_feedback} \
    {MIN nfet_01v8 0.42 10 1 por vss start} {MIM nfet_01v8 0.42 2 1 start vss startb} \
    {dummy_n4 nfet_01v8 0.42 2 1}
row $units 1 nmid nbottom {amp_out start startb sb nfb/jumper vctlp/jumper vss ibias_feedback ref vctln gap gn} vss

# INPUT AND FEEDBACK CAPACITORS
# Cf sits at the centre of the 7 by 3 block of units, inside a ring of
# dummy units whose plates are both on vss. In each Cin channel gn runs next
# to amp_in, so every Cin unit carries about as much wiring capacitance as
# the amp_out spine adds to Cf, and the ratio holds.
set index 20
for {set row 0} {$row < 5} {incr row} {
    set units {}
    for {set column 0} {$column < 9} {incr column} {
        if {$row == 0 || $row == 4 || $column == 0 || $column == 8} {
            lappend units [list dummy_c${row}_$column vss vss]
        } elseif {$row == 2 && $column == 4} {
            lappend units {CF gn amp_out}
        } else {
            lappend units [list CIN_$index gn amp_in]
            incr index -1
        }
    }
    if {$row == 0 || $row == 4} {
        mim_row 2 $units cin$row {vss}
    } elseif {$row == 2} {
        mim_row 2 $units cin$row {amp_out vss amp_in gn}
    } else {
        mim_row 2 $units cin$row {vss amp_in gn}
    }
}

# PMOS GATE COUPLING CAPACITORS
# These sit below the Cin block to keep the amp_out spine to Cf short.
for {set row 0} {$row < 2} {incr row} {
    set units {}
    for {set i 1} {$i <= 4} {incr i} {
        lappend units [list CC_[expr {$row * 4 + $i}] gp gn]
    }
    mim_row 2 $units cc$row {gp gn}
}

# TIMER CAPACITOR
for {set row 0} {$row < 2} {incr row} {
    set units {}
    for {set i 1} {$i <= 5} {incr i} {
        lappend units [list CT_[expr {$row * 5 + $i}] por vss]
    }
    mim_row 5 $units ct$row {gap gap/c vss gap/b por}
    lappend span(ct$row,vss) 1.0
}

# The vss track between the CC and CT units is doubled on metal 3 and 4 to
# keep the por ramp off the gn and gp plates.
set y $track(ct0,vss)
set x2 [expr {$unit_x(CT_5) + 3.4}]
rect metal3 1.0 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
rect metal4 1.0 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
for {set x 1.2} {$x < $x2} {set x [expr {$x + 4.0}]} {
    via via2 $x $y 0.4
    via via3 $x $y 0.4
}

# OUTPUT SPINES
# amp_out has no trunk, so it never runs beside ref or a vss track. One metal 4
# spine falls from the PMOS drains through the inner NMOS drain to the feedback
# row, and a second one rises from there to the Cf tab through the gap right of
# the Cf column.
proc stack {x y} {
    via via2 $x $y 0.4
    via metal3 $x $y 0.5
    via via3 $x $y 0.4
}

proc spine {x y1 y2} {
    rect metal4 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

set upper_x [tcl::mathfunc::max {*}$span(nmid,amp_out)]
spine $upper_x $track(nbottom,amp_out) $track(pmid,amp_out)
foreach channel {nbottom nmid pmid} {
    stack $upper_x $track($channel,amp_out)
    lappend span($channel,amp_out) $upper_x
}

# The lower spine keeps 0.37 um from the tabs of the Cin units above Cf.
set tab_x [expr {$unit_x(CF) + 1.67}]
set lower_x [expr {$tab_x + 0.76}]
set y $track(cin2,amp_out)
spine $lower_x $y $track(nbottom,amp_out)
rect metal4 [expr {$tab_x - 0.2}] [expr {$y - 0.15}] $lower_x [expr {$y + 0.15}]
stack $lower_x $track(nbottom,amp_out)
lappend span(nbottom,amp_out) $lower_x

# JUMPERS
# Some diode drains rise on metal 3 to the gate track of their net, so that
# no feedback control track runs beside amp_out in nbottom or beside gp in pgate.
proc jumper {net from to} {
    global track span
    set x [expr {[lindex $span($from,$net/jumper) 0] + 0.8}]
    set y1 $track($from,$net/jumper)
    set y2 $track($to,$net)
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    via via2 $x $y1 0.4
    via via2 $x $y2 0.4
    lappend span($from,$net/jumper) $x
    lappend span($to,$net) $x
}

jumper nfb nbottom nmid
jumper vctlp nbottom nmid
jumper vctlp pgate gates

# SHIELDS
set x [tcl::mathfunc::min {*}$span(nmid,start)]
lappend span(nmid,vss/shield) [expr {$x - 1.0}]

# A vss strip on metal 3 keeps the gp trunk apart from the feedback control
# trunks. It hangs from the nbottom vss track and shares its column with the
# amp_in trunk, which starts below it.
set shield_x -3.6
set y1 [expr {$track(pgate,gp) + 0.6}]
set y2 $track(nbottom,vss)
rect metal3 [expr {$shield_x - 0.2}] [expr {$y2 - 0.2}] [expr {$shield_x + 0.2}] $y1
via via2 $shield_x $y2 0.4
lappend span(nbottom,vss) $shield_x

# TRACKS AND TRUNKS
# Trunks run on metal 3 beside the rows. gn, gp and amp_in take their trunks
# on the left edge, next to the capacitors, and the feedback control nets
# theirs further out on a double pitch. The timer nets keep to the right edge.
set x -1.6
foreach net {gn gp amp_in} {
    set trunk_x(left,$net) $x
    set x [expr {$x - $trunk_pitch}]
}
set x [expr {$x - 1.0}]
foreach net {ibias_feedback vctlp vctln nfb} {
    set trunk_x(left,$net) $x
    set x [expr {$x - 2 * $trunk_pitch}]
}
set x [expr {$row_right + 1.5}]
foreach net {ref ibias_main ibias_replica start startb por vdd vss} {
    set trunk_x(right,$net) $x
    set x [expr {$x + $trunk_pitch}]
}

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
foreach name [array names trunk_x] {
    set x $trunk_x($name)
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$trunk_y($name)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$trunk_y($name)] + 0.2}]
}

# PORTS
# amp_out is pinned on the upper spine, inside the cell.
foreach net {amp_in amp_out ref ibias_main ibias_replica ibias_feedback vdd vss} {
    if {$net eq "amp_out"} {
        set x $upper_x
        set y $track(pmid,amp_out)
    } else {
        set side [expr {[info exists trunk_x(left,$net)] ? "left" : "right"}]
        set x $trunk_x($side,$net)
        set y [tcl::mathfunc::max {*}$trunk_y($side,$net)]
    }
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $net c metal3
    port make
}

file mkdir build/layout
gds write build/layout/amplifier.gds
quit -noprompt
