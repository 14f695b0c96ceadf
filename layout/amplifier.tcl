load amplifier -silent

source layout/primitives.tcl

# PSEUDO-RESISTOR CONTROL NMOS
# The NMOS halves of the feedback control stand in a row of their own right
# above MQF, MQS and MQT, so that the picoampere nodes vctln, nfb and vctlp
# stay a few microns long. Their gates and the PMOS drains meet in the channel
# between the rows, and their diode drains drop into it on metal 3.
channel control {vss ref vctln/jumper nfb/jumper vctlp}
set units {{dummy_n5 nfet_01v8 0.42 2 1}}
for {set i 5} {$i >= 1} {incr i -1} {
    lappend units [list MQN_$i nfet_01v8 0.42 2 1 vctln ref vctln/jumper]
}
lappend units {MQM nfet_01v8 1 4 1 nfb vss nfb/jumper} {MQK nfet_01v8 1 4 1 nfb vss vctlp} \
    {dummy_n6 nfet_01v8 0.42 2 1}
row $units 0 control top {vctln nfb vdd ibias_feedback start startb tm1 por} vss

# PSEUDO-RESISTOR CONTROL AND TIMER PMOS
# The feedback control devices stand at the left end of their rows, near
# their trunks, and the timer at the right end, near its own. A step of start
# or the ramp of por would otherwise be coupled into picoampere nodes.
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
} 1 ngate nmid {amp_out gap gap/b zn zr vss ref ref/b start vss/shield vctln por} vss

# FEEDBACK AND TIMER NMOS
row {
    {dummy_n3 nfet_01v8 0.42 2 1}
    {MSF nfet_01v8 0.42 1 1 start gn amp_out}
    {MRF nfet_01v8 0.42 1.7 1 vctln amp_out gn}
    {MSL nfet_01v8 0.42 8 1 ref/b vss sb}
    {MSB nfet_01v8 0.42 1 1 start sb ibias_feedback}
    {MIN nfet_01v8 0.42 10 1 por vss start}
    {MIM nfet_01v8 0.42 2 1 start vss startb}
    {dummy_n4 nfet_01v8 0.42 2 1}
} 1 nmid nbottom {amp_out start startb sb vss ibias_feedback gap gn} vss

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
# Some diode drains reach the gate track of their net on metal 3, so that no
# feedback control track runs beside gp in pgate and the control diodes need
# no trunk.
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

jumper vctln control top
jumper nfb control top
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
foreach net {ibias_feedback vctlp vctln} {
    set trunk_x(left,$net) $x
    set x [expr {$x - 2 * $trunk_pitch}]
}
set x [expr {$row_right + 1.5}]
foreach net {ref ibias_main ibias_replica start startb por vdd vss} {
    set trunk_x(right,$net) $x
    set x [expr {$x + $trunk_pitch}]
}

tracks
trunks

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
