load bias_mirrors -silent

source layout/primitives.tcl

# WIRING INSIDE ROWS
# Strips and gates marked - in a device's list are joined here, so that series
# and diode nodes stay inside their rows.
proc strip_x {name k} {
    global shape
    lassign $shape($name) x0 pitch
    expr {$x0 + $k * $pitch}
}

# Gate pads joined on metal 1 from the first finger of one device to the
# last finger of another in the same row
proc gate_bar {first last} {
    global shape
    lassign $shape($first) x0 - - - pad_y
    lassign $shape($last) - - nf
    rect metal1 [expr {$x0 + 0.165}] [expr {$pad_y - 0.115}] \
        [expr {[strip_x $last $nf] - 0.165}] [expr {$pad_y + 0.115}]
}

# Diode: a strip joined to the gate pads beside it
proc strap {name k} {
    global shape
    lassign $shape($name) - - - yd pad_y - dir w
    set x [strip_x $name $k]
    rect metal1 [expr {$x - 0.115}] [expr {$yd + $dir * ($w / 2.0 - 0.3)}] \
        [expr {$x + 0.115}] [expr {$pad_y}]
    rect metal1 [expr {$x - 0.4}] [expr {$pad_y - 0.115}] [expr {$x + 0.4}] [expr {$pad_y + 0.115}]
}

# Series node: the last strip of one device to the first strip of the next
# across the ring side between them
proc link {left right} {
    global shape
    lassign $shape($left) - - nf yd
    rect metal1 [expr {[strip_x $left $nf] - 0.115}] [expr {$yd - 0.2}] \
        [expr {[strip_x $right 0] + 0.115}] [expr {$yd + 0.2}]
}

# Two strips of one net that face each other across a channel
proc riser {upper lower k} {
    global shape
    set x [strip_x $upper $k]
    lassign $shape($upper) - - - - - upper_end
    lassign $shape($lower) - - - - - lower_end
    rect metal1 [expr {$x - 0.13}] $lower_end [expr {$x + 0.13}] $upper_end
}

# SERIES CHAINS
# Six units in series, listed left to right, with the top of each chain at its
# outer end: first on the left of the row, last on the right.
proc chain {mirror chain top side} {
    set units {}
    for {set k 1} {$k <= 6} {incr k} {
        set position [expr {$side eq "left" ? $k : 7 - $k}]
        set strips {- -}
        if {$position == 1} {
            lset strips [expr {$side eq "left" ? 0 : 1}] $top
        }
        if {$position == 6} {
            lset strips [expr {$side eq "left" ? 1 : 0}] vss
        }
        lappend units [list MN${mirror}S$chain$position nfet_01v8 2 4 1 - $strips]
    }
    return $units
}

proc link_chain {units} {
    for {set i 1} {$i < [llength $units]} {incr i} {
        link [lindex $units $i-1 0] [lindex $units $i 0]
    }
}

# MAIN MIRROR
# The diode units (d) and the 75 nA outputs (1 ibias_det, 2 ibias_main,
# 3 ibias_replica) are interleaved so that the columns of every group, counted
# from the centre column, sum to zero and their squares average 199 to 200.
# ibias_main and ibias_replica are mirror images of each other. The chains of
# ibias_dac (4) and of pa (5) stand symmetric on either side, with an end
# dummy beyond them. Each cascode stands over its own unit.
set pattern [split 31231321d232d12121313232132321213131d323d13212312 ""]
array set drain {1 ibias_det 2 ibias_main 3 ibias_replica}
array set source {1 y1 2 y2 3 y3}
array set count {d 0 1 0 2 0 3 0}

set f0 [chain 5 0 y5 left]
set e0 [chain 4 0 y4 left]
set e1 [chain 4 1 y4 right]
set f1 [chain 5 1 y5 right]

set dummy {nfet_01v8 2 4 1}
set lower [concat [list [list dummy_u0 {*}$dummy]] $f0 $e0]
set diodes {}
foreach kind $pattern {
    set n [incr count($kind)]
    if {$kind eq "d"} {
        lappend lower [list MNI$n nfet_01v8 2 4 1 - {vss -}]
        lappend diodes $n
    } else {
        lappend lower [list MN${kind}U$n nfet_01v8 2 4 1 - [list vss $source($kind)]]
    }
}
set lower [concat $lower $e1 $f1 [list [list dummy_u74 {*}$dummy]]]

# Each cascode stands over its own unit, and MN4C and MN5C over the tops of
# the outer chains. Dummies fill the rest of the cascode row.
set upper {}
set column 0
foreach spec $lower {
    set name [lindex $spec 0]
    switch -glob $name {
        MN4S01 {lappend upper {MN4C nfet_01v8 0.8 4 1 iref {y4 ibias_dac}}}
        MN5S11 {lappend upper {MN5C nfet_01v8 0.8 4 1 iref {pa y5}}}
        MNI* {lappend upper [list MNIC[string range $name 3 end] nfet_01v8 2 4 1 iref {- -}]}
        MN?U* {
            set kind [string index $name 2]
            lappend upper [list MN${kind}C[string range $name 4 end] nfet_01v8 2 4 1 iref \
                [list $drain($kind) $source($kind)]]
        }
        default {lappend upper [list dummy_c$column {*}$dummy]}
    }
    incr column
}

# The cascode drains and pa take the upper tracks and the unit sources the
# vss track below them, so that verticals sharing a column never overlap on
# different nets. The chain tops lie under vss for the dummies above them.
channel gates {iref}
row $upper 1 gates middle {ibias_det ibias_main ibias_replica ibias_dac pa y1 y2 y3 vss y4 y5} vss
set main_right [row $lower 0 middle bottom {} vss]

# The gate pads of the whole output row form nm. The diode units join it by
# a strap and rise to the cascode diodes above them.
gate_bar [lindex $f0 0 0] [lindex $f1 end 0]
foreach n $diodes {
    strap MNI$n 1
    strap MNIC$n 0
    riser MNIC$n MNI$n 1
}
foreach units [list $f0 $e0 $e1 $f1] {
    link_chain $units
}

# PICOAMPERE DIVIDER
# The pa track of pmid continues the one of the middle channel, and the
# PMOS pair stands over the left end of the divider row, where nd drops
# straight from MPC to the divider's gate pads.
set right_x [expr {$main_right + 2.0}]
set cursor [expr {$track(middle,pa) + $track_pitch + $margin + 2 * (1.0 + $ring_height(p) + $bbox_margin)}]
row {
    {dummy_p1 pfet_01v8 2 2 1}
    {MPA pfet_01v8 2 2 1 - {vdd pa}}
    {MPC pfet_01v8 2 2 1 - {vdd nd}}
    {dummy_p2 pfet_01v8 2 2 1}
} 1 {} pmid {vdd pa nd} vdd {} $right_x
gate_bar MPA MPC
strap MPA 1

# The ten diodes (MND, two halves of five fingers) flank the series stack
# (MNE, ten fingers on shared strips), whose inner nodes fc1 to fc9 are bare
# strips. Every gate pad of the row is nd.
set block_right [row {
    {dummy_d1 nfet_01v8 1 4 1}
    {MND_a nfet_01v8 1 4 5 - {vss - vss - vss -}}
    {MNE nfet_01v8 1 4 10 - {vss - - - - - - - - - ibias_feedback}}
    {MND_b nfet_01v8 1 4 5 - {- vss - vss - vss}}
    {dummy_d2 nfet_01v8 1 4 1}
} 1 pmid dbottom {vss ibias_feedback} vss {} $right_x]
gate_bar MND_a MND_b
foreach k {1 3 5} {
    strap MND_a $k
    strap MND_b [expr {$k - 1}]
}
lassign $shape(MND_a) - - - - pad_y
drop metal1 0.26 [strip_x MPC 1] $pad_y pmid nd

# vss of the divider joins the middle channel in the gap between the two parts
set gap_x [expr {$main_right + 1.0}]
foreach key {middle,vss dbottom,vss} {
    lappend span($key) $gap_x
    via via2 $gap_x $track($key) 0.4
}
rect metal3 [expr {$gap_x - 0.2}] [expr {$track(dbottom,vss) - 0.2}] \
    [expr {$gap_x + 0.2}] [expr {$track(middle,vss) + 0.2}]

# TRACKS
lappend span(middle,pa) {*}$span(pmid,pa)
set span(pmid,pa) {}
foreach key {gates,iref middle,ibias_det middle,ibias_main middle,ibias_replica middle,ibias_dac middle,vss} {
    lappend span($key) 0.2
}
foreach key {pmid,vdd dbottom,ibias_feedback} {
    lappend span($key) [expr {$block_right - 0.2}]
}
tracks

# PORTS
foreach {net key} {iref gates,iref ibias_det middle,ibias_det ibias_main middle,ibias_main
        ibias_replica middle,ibias_replica ibias_dac middle,ibias_dac vss middle,vss} {
    pin $net metal2 0 [expr {$track($key) - 0.15}] 0.6 [expr {$track($key) + 0.15}]
}
foreach {net key} {vdd pmid,vdd ibias_feedback dbottom,ibias_feedback} {
    pin $net metal2 [expr {$block_right - 0.6}] [expr {$track($key) - 0.15}] $block_right [expr {$track($key) + 0.15}]
}

file mkdir build/layout
gds write build/layout/bias_mirrors.gds
quit -noprompt
