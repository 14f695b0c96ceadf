load comparator -silent

source layout/primitives.tcl

# PLACEMENT AND BALANCE
# Every row is centred on x = 0, the axis of the StrongARM. Units are packed
# ring to ring, so a row with mirrored units has mirrored strips.
proc place {units gate_up above below keys rail {shares {}} {centre 0}} {
    global cursor ring_height bbox_margin diff_shift position extent track
    set half 0
    set total 0
    foreach spec $units {
        lassign $spec name type w l nf
        set kind [string index $type 0]
        set half [expr {max($half, $w / 2.0 + $ring_height($kind) + $bbox_margin)}]
        set total [expr {$total + 2 * [ring_half $l $nf] - 0.17}]
    }
    set yc [expr {$cursor - $half}]
    set position(row_y) $yc
    set cursor [expr {$yc - $half}]
    channel $below $keys
    foreach {key other} $shares {
        share $below $key $other
    }
    if {$gate_up} {
        set gate_channel $above; set sd_channel $below
    } else {
        set gate_channel $below; set sd_channel $above
    }

    set left [expr {$centre - ($total + 0.17) / 2.0}]
    set x $left
    foreach spec $units {
        lassign $spec name type w l nf
        set ring [ring_half $l $nf]
        set xc [expr {$x + $ring}]
        set x [expr {$xc + $ring - 0.17}]
        unit $spec $xc $yc $gate_up $gate_channel $sd_channel $rail
        set position($name) $xc

        # The generator's cell is not mirrored, so a unit whose right strip is
        # on the rail takes a strap on its right, as its mirror image takes one
        # on its left.
        if {[lindex $spec end] eq $rail || [string match dummy* $name]} {
            set yd [expr {$yc - ($gate_up ? 1 : -1) * $diff_shift($kind)}]
            set h [expr {min($w / 2.0, 0.2)}]
            set strip [expr {$xc + $nf * ($l + 0.29) / 2.0}]
            rect locali $strip [expr {$yd - $h}] [expr {$xc + $ring - 0.1}] [expr {$yd + $h}]
        }

        # A dummy's two pads on its rail track are closer than the metal 1
        # spacing, so they are joined.
        if {[string match dummy* $name] && $l < 0.5} {
            set y $track($sd_channel,$rail)
            rect metal1 [expr {$xc - 0.38}] [expr {$y - 0.16}] [expr {$xc + 0.38}] [expr {$y + 0.16}]
        }
    }

    # One well under the whole row, as units of unequal width leave notches
    if {$kind eq "p"} {
        rect nwell [expr {$left - $bbox_margin}] [expr {$yc - $half}] \
            [expr {$x + 0.17 + $bbox_margin}] [expr {$yc + $half}]
    }
    set extent [expr {max($extent, $x + 0.17 + $bbox_margin, $bbox_margin - $left)}]
}

# Two nets whose tracks lie on either side of the axis share one track height
proc share {channel key other} {
    global track span
    set track($channel,$other) $track($channel,$key)
    set span($channel,$other) {}
}

# Every metal 1 drop onto either track of a pair runs across both tracks, so
# the two nets carry equal drops and cross each other equally.
proc balance {channel a b} {
    global track span
    set y1 [expr {min($track($channel,$a), $track($channel,$b)) - 0.13}]
    set y2 [expr {max($track($channel,$a), $track($channel,$b)) + 0.13}]
    foreach key [list $a $b] {
        foreach x $span($channel,$key) {
            rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
    }
}

# Metal 3 vertical joining a net's tracks, optionally drawn on to further
# heights so that the two risers of a pair have equal length
proc riser {x names {reach {}}} {
    global track span
    set ys $reach
    foreach name $names {
        via via2 $x $track($name) 0.4
        lappend span($name) $x
        lappend ys $track($name)
    }
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# The two tracks of a pair are drawn over the same length
proc match {channel a b} {
    global span
    set xs [concat $span($channel,$a) $span($channel,$b)]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    lappend span($channel,$a) $low $high
    lappend span($channel,$b) $low $high
}

set extent 0

# INPUT QUAD
# Units of M1 (a) and M2 (b) in the order a b b a between two dummies. The
# drains of each a and b pair face each other, so that each drain strip has
# a tail strip on its other side.
channel inputs {inp inn}
place {
    {dummy_p1 pfet_01v8 0.5 0.36 1}
    {xa1 pfet_01v8 0.5 0.36 1 inp tail x_inp}
    {xb1 pfet_01v8 0.5 0.36 1 inn x_inn tail}
    {xb2 pfet_01v8 0.5 0.36 1 inn tail x_inn}
    {xa2 pfet_01v8 0.5 0.36 1 inp x_inp tail}
    {dummy_p2 pfet_01v8 0.5 0.36 1}
} 1 inputs nodes {vdd x_inp x_inn vdd/b tail vdd/c x_inp/latch sa_n} vdd {x_inp/latch x_inn/latch sa_n sa_p}
balance inputs inp inn
balance nodes x_inp x_inn

# The generator's strip metal of a unit narrower than 1 um reaches past the
# dummy's shorting strap, which leaves a notch, so the strap is widened.
foreach name {dummy_p1 dummy_p2} {
    set xc $position($name)
    set yd [expr {$position(row_y) - $diff_shift(p)}]
    rect metal1 [expr {$xc - 0.575}] [expr {$yd - 0.13}] [expr {$xc + 0.575}] [expr {$yd + 0.13}]
}

# PMOS LATCH AND TAIL
# The tail device sits on the axis between dummies, the latch pair outside
# them. tail is the one track that both rows reach, from either side.
place {
    {xm3 pfet_01v8 0.42 0.15 1 sa_p x_inp/latch sa_n}
    {dummy_p3 pfet_01v8 0.42 0.15 1}
    {xmt pfet_01v8 0.42 0.15 1 clkb vdd/c tail}
    {dummy_p4 pfet_01v8 0.42 0.15 1}
    {xm4 pfet_01v8 0.42 0.15 1 sa_n sa_p x_inn/latch}
} 0 nodes gates {vss sa_p sa_n vss/b clkb} vdd/c

# The tail drops of the tail device and of the inner b unit meet on the track.
set y $track(nodes,tail)
rect metal1 0.09 [expr {$y - 0.16}] 0.73 [expr {$y + 0.16}]

# NMOS LATCH AND RESET
place {
    {xmr1 nfet_01v8 0.42 0.15 1 clkb vss x_inp}
    {xm5 nfet_01v8 0.42 0.15 1 sa_p vss sa_n}
    {xmr3 nfet_01v8 0.42 0.15 1 clkb sa_n vss}
    {xmr4 nfet_01v8 0.42 0.15 1 clkb vss sa_p}
    {xm6 nfet_01v8 0.42 0.15 1 sa_n sa_p vss}
    {xmr2 nfet_01v8 0.42 0.15 1 clkb x_inn vss}
} 1 gates resets {vss sa_n x_inp} vss {sa_n sa_p x_inp x_inn}

# SET-RESET LATCH
# The inverters on sa_n and sa_p sit either side of the axis, the NAND gates
# outside them.
channel drains {q qb reset_n vdd}
share drains reset_n set_n
place {
    {xmpb2 pfet_01v8 0.42 0.15 1 q vdd qb}
    {xmpa2 pfet_01v8 0.42 0.15 1 reset_n vdd qb}
    {xmip2 pfet_01v8 0.42 0.15 1 sa_n reset_n vdd}
    {xmip1 pfet_01v8 0.42 0.15 1 sa_p vdd set_n}
    {xmpa1 pfet_01v8 0.42 0.15 1 set_n q vdd}
    {xmpb1 pfet_01v8 0.42 0.15 1 qb q vdd}
} 0 drains logic {sa_n} vdd {sa_n sa_p sa_n reset_n sa_n set_n sa_n q sa_n qb}
place {
    {xmnb2 nfet_01v8 0.42 0.15 1 q vss mid_qb}
    {xmna2 nfet_01v8 0.42 0.15 1 reset_n mid_qb qb}
    {xmin2 nfet_01v8 0.42 0.15 1 sa_n reset_n vss}
    {xmin1 nfet_01v8 0.42 0.15 1 sa_p vss set_n}
    {xmna1 nfet_01v8 0.42 0.15 1 set_n q mid_q}
    {xmnb1 nfet_01v8 0.42 0.15 1 qb mid_q vss}
} 1 logic sources {vss mid_qb reset_n qb q} vss {mid_qb mid_q reset_n set_n}

# CLOCK AND OUTPUT BUFFERS
# The rows are shifted to put the last clock stage beside the axis, where
# clkb rises.
set buffer_centre -0.965
channel buffer_drains {clk1 vdd}
share buffer_drains clk1 clk2
share buffer_drains clk1 clkb
share buffer_drains clk1 out
place {
    {xmcp1 pfet_01v8 0.42 0.5 1 clk vdd clk1}
    {xmcp2 pfet_01v8 0.42 0.15 1 clk1 vdd clk2}
    {xmcp3 pfet_01v8 0.84 0.15 1 clk2 vdd clkb}
    {dummy_p5 pfet_01v8 0.42 0.15 1}
    {xmop pfet_01v8 0.84 0.15 1 qb vdd out}
} 0 buffer_drains buffer_gates {clk} vdd {clk clk1 clk clk2 clk qb} $buffer_centre
place {
    {xmcn1 nfet_01v8 0.42 0.5 1 clk vss clk1}
    {xmcn2 nfet_01v8 0.42 0.15 1 clk1 vss clk2}
    {xmcn3 nfet_01v8 0.42 0.15 1 clk2 vss clkb}
    {dummy_n1 nfet_01v8 0.42 0.15 1}
    {xmon nfet_01v8 0.42 0.15 1 qb vss out}
} 1 buffer_gates buffer_sources {vss clk1} vss {clk1 clk2 clk1 clkb clk1 out} $buffer_centre
set bottom $cursor

# RISERS
# The pairs x_inp and x_inn, sa_p and sa_n rise at mirrored places, and each
# riser of a pair reaches the highest track of either.
riser -2.6 {nodes,x_inp nodes,x_inp/latch resets,x_inp}
riser 2.6 {nodes,x_inn nodes,x_inn/latch resets,x_inn} $track(nodes,x_inp)
riser -1.6 {nodes,sa_n gates,sa_n resets,sa_n logic,sa_n}
riser 1.6 {nodes,sa_p gates,sa_p resets,sa_p logic,sa_p}

# clkb rises on the axis, where it crosses sa_p and sa_n alike, and ends
# below the PMOS latch, away from the inputs.
riser 0 {gates,clkb buffer_drains,clkb buffer_sources,clkb}
riser -3.16 {drains,reset_n logic,reset_n sources,reset_n}
riser 3.16 {drains,set_n logic,set_n sources,set_n}
riser -4.7 {drains,q logic,q sources,q}
riser 4.7 {drains,qb logic,qb sources,qb buffer_gates,qb}
riser -3.16 {buffer_drains,clk1 buffer_gates,clk1 buffer_sources,clk1}
riser -1.6 {buffer_drains,clk2 buffer_gates,clk2 buffer_sources,clk2}

# Inputs and the buffer ports reach the cell's top and bottom edges.
riser -2.0 {inputs,inp} [list -0.2 $track(inputs,inn)]
riser 2.0 {inputs,inn} [list -0.2]
riser -4.9 {buffer_gates,clk} [list [expr {$bottom + 0.2}]]
riser 3.3 {buffer_drains,out buffer_sources,out} [list [expr {$bottom + 0.2}]]

match inputs inp inn
match nodes x_inp x_inn

# RAILS
set trunk_x(vdd) [expr {$extent + 0.9}]
set trunk_x(vss) [expr {$extent + 1.9}]
foreach name [array names track] {
    lassign [split [lindex [split $name ,] 1] /] net
    if {$net ni {vdd vss}} continue
    foreach side {-1 1} {
        set x [expr {$side * $trunk_x($net)}]
        via via2 $x $track($name) 0.4
        lappend span($name) $x
        lappend trunk_y($net) $track($name)
    }
}
foreach net {vdd vss} {
    set y1 [expr {[tcl::mathfunc::min {*}$trunk_y($net)] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$trunk_y($net)] + 0.2}]
    foreach side {-1 1} {
        set x [expr {$side * $trunk_x($net)}]
        rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
}

# TRACKS
tracks

# PORTS
pin inp metal3 -2.2 -0.4 -1.8 0
pin inn metal3 1.8 -0.4 2.2 0
pin clk metal3 -5.1 $bottom -4.7 [expr {$bottom + 0.4}]
pin out metal3 3.1 $bottom 3.5 [expr {$bottom + 0.4}]
foreach net {vdd vss} {
    set x [expr {-$trunk_x($net)}]
    set y [tcl::mathfunc::max {*}$trunk_y($net)]
    pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
