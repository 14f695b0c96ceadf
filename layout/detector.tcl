load detector -silent
source layout/primitives.tcl

# Vias with their metal pads, longer along one axis as via.5a asks
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The generator puts the lower left corner of the cell boundary on the box.
# The boundary runs through the middle of the guard ring, so cells placed
# boundary to boundary share one ring side. Returns the boundary width.
proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set bounds [cellname property [instance list celldef $name] FIXED_BBOX]
    expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}
}

# Metal 2 bar along some diffusion strips of a 1 um NMOS, with a via on each
proc strap {center nf strips y {left ""} {right ""}} {
    set xs {}
    foreach strip $strips {
        set x [expr {$center + ($strip - $nf / 2.0) * 0.48}]
        via1 $x $y
        lappend xs $x
    }
    if {$left eq ""} {set left [expr {[lindex $xs 0] - 0.16}]}
    if {$right eq ""} {set right [expr {[lindex $xs end] + 0.16}]}
    rect m2 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
}

# Gate contacts of a 1 um NMOS alternate between bottom and top, so each
# side gets a metal 1 bar and a vertical over the shared ring side joins them
proc gate {x y left right} {
    rect m1 $left [expr {$y - 0.89}] $right [expr {$y - 0.66}]
    rect m1 $left [expr {$y + 0.66}] $right [expr {$y + 0.89}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.89}] [expr {$x + 0.13}] [expr {$y + 0.89}]
}

# C1
# The kit's MIM generator stops at 30 um, so the 70 x 70 um plate is drawn as
# 3 x 3 units of 23.33 um (4899 um2). This box puts the array on the origin.
box [um 52.78] [um 50.46] [um 52.78] [um 50.46]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1 w 23.33 l 23.33 nx 3 ny 3 bconnect 0 tconnect 1

# Bottom plate sheet and top plate strap
rect m3 0 0.6 77.97 74.19
rect m4 11.605 74.79 64.905 76.5

# NMOS ROW
set row_y 79.0
set x 0.5
foreach {name nf} {xdl 1 xm1 7 xm2 7 xmrc 3 xmr 3 xdr 1} {
    set left($name) $x
    set width [device $name nfet_01v8 $x [expr {$row_y - 1.285}] \
        w 1 l 0.18 nf $nf guard 1 full_metal 1 viagb [expr {$name eq "xm1" ? 0 : 100}]]
    set center($name) [expr {$x + $width / 2.0}]
    set x [expr {$x + $width}]
}
set row_right $x
set upper [expr {$row_y + 0.235}]
set lower [expr {$row_y - 0.235}]

# Ring strap
# M1 is left out, because its gate bar would couple to the strap along its
# whole length.
rect m1 0.5 [expr {$row_y - 1.4}] [expr {$left(xm1) - 0.2}] [expr {$row_y - 1.17}]
rect m1 [expr {$left(xm2) + 0.2}] [expr {$row_y - 1.4}] $row_right [expr {$row_y - 1.17}]

# Input pair and bias replica
# M1 keeps its own eight strips, drain x on the odd ones. x steps from the
# upper bar of M1 to the lower bar of M2 over the ring side between them.
strap $center(xm1) 7 {1 3 5 7} $upper "" [expr {$left(xm2) + 0.13}]
strap $center(xm1) 7 {0 2 4 6} $lower
rect m2 [expr {$left(xm2) - 0.13}] [expr {$lower - 0.13}] [expr {$left(xm2) + 0.13}] [expr {$upper + 0.13}]
strap $center(xm2) 7 {0 2 4 6} $lower [expr {$left(xm2) - 0.13}]
strap $center(xm2) 7 {1 3 5 7} $upper
strap $center(xmrc) 3 {0 2} $upper [expr {$left(xmrc) - 0.16}]
strap $center(xmrc) 3 {1 3} $lower "" [expr {$center(xmr) + 0.4}]
strap $center(xmr) 3 {0 2} $lower
strap $center(xmr) 3 {1 3} $upper

# Gates
gate $left(xm1) $row_y [expr {$left(xm1) - 0.13}] [expr {$center(xm1) + 1.585}]
gate $left(xmrc) $row_y [expr {$center(xm2) - 1.585}] [expr {$center(xmrc) + 0.625}]
gate $left(xmr) $row_y [expr {$left(xmr) - 0.13}] [expr {$center(xmr) + 0.625}]
via1 $left(xm1) $row_y
via1 $left(xmrc) $upper
via1 $left(xmr) $lower

# Sources on the ring
rect li $left(xm1) [expr {$row_y - 0.085}] [expr {$center(xm1) - 1.65}] [expr {$row_y + 0.085}]
rect li [expr {$center(xmr) + 0.65}] [expr {$row_y - 0.085}] $left(xdr) [expr {$row_y + 0.085}]

# Dummies
foreach name {xdl xdr} {
    set c $center($name)
    rect li [expr {$c - 0.805}] [expr {$row_y - 0.085}] [expr {$c + 0.805}] [expr {$row_y + 0.085}]
    foreach side {-1 1} {
        rect li [expr {$c - 0.085}] [expr {$row_y + $side * 0.75}] [expr {$c + 0.085}] [expr {$row_y + $side * 1.285}]
        rect m1 [expr {$c - 0.3}] [expr {$row_y + $side * 0.66}] [expr {$c + 0.3}] [expr {$row_y + $side * 0.89}]
    }
}

# PMOS ROW
# Units interleaved 7:7:6:6
set pmos_y 84.6
set order {dummy}
for {set i 0} {$i < 6} {incr i} {
    lappend order mpd mps mpb mpr
}
lappend order mpd mps dummy

array set track [list det_out [expr {$pmos_y + 1.35}] vdd [expr {$pmos_y + 0.45}] \
    vcas [expr {$pmos_y - 0.45}] ibias [expr {$pmos_y - 1.35}]]
array set drain {mpd det_out mps det_out mpb ibias mpr vcas}
array set count {mpd 0 mps 0 mpb 0 mpr 0 dummy 0}

set x 0.5
set units {}
foreach kind $order {
    incr count($kind)
    set width [device x$kind$count($kind) pfet_01v8 $x [expr {$pmos_y - 2.83}] \
        w 4 l 0.4 nf 1 guard 1 full_metal 1]
    set c [expr {$x + $width / 2.0}]
    lappend units $c
    set x [expr {$x + $width}]

    if {$kind eq "dummy"} {
        rect li [expr {$c - 0.915}] [expr {$pmos_y - 0.085}] [expr {$c + 0.915}] [expr {$pmos_y + 0.085}]
        foreach side {-1 1} {
            rect li [expr {$c - 0.085}] [expr {$pmos_y + $side * 2.3}] [expr {$c + 0.085}] [expr {$pmos_y + $side * 2.83}]
            rect m1 [expr {$c - 0.3}] [expr {$pmos_y + $side * 2.205}] [expr {$c + 0.3}] [expr {$pmos_y + $side * 2.435}]
        }
        continue
    }

    # Source on the left strip and on the ring
    via1 [expr {$c - 0.345}] $track(vdd)
    rect li [expr {$c - 0.915}] [expr {$pmos_y - 0.085}] [expr {$c - 0.3}] [expr {$pmos_y + 0.085}]
    via1 [expr {$c + 0.345}] $track($drain($kind))

    # Diode gates drop straight onto their drain track, the others join the
    # ibias bar under the row
    if {$kind eq "mpd"} {
        rect m1 [expr {$c - 0.18}] [expr {$pmos_y + 2.3}] [expr {$c + 0.18}] [expr {$pmos_y + 2.6}]
        via1 $c [expr {$pmos_y + 2.62}]
        rect m2 [expr {$c - 0.13}] $track(det_out) [expr {$c + 0.13}] [expr {$pmos_y + 2.62}]
        rect m1 [expr {$c - 0.3}] [expr {$pmos_y - 2.435}] [expr {$c + 0.3}] [expr {$pmos_y - 2.205}]
    } else {
        rect m1 [expr {$c - 0.18}] [expr {$pmos_y - 2.75}] [expr {$c + 0.18}] [expr {$pmos_y - 2.4}]
        rect m1 [expr {$c - 0.3}] [expr {$pmos_y + 2.205}] [expr {$c + 0.3}] [expr {$pmos_y + 2.435}]
    }
}
set pmos_right $x

foreach {name y} [array get track] {
    rect m2 0.5 [expr {$y - 0.2}] $pmos_right [expr {$y + 0.2}]
}

# ibias gate bar
set bar_left [expr {[lindex $units 2] - 0.3}]
set bar_right [expr {[lindex $units end-1] + 0.3}]
rect m1 $bar_left [expr {$pmos_y - 3.0}] $bar_right [expr {$pmos_y - 2.72}]
foreach unit {3 14 26} {
    set xb [expr {0.5 + $unit * 1.83}]
    via1 $xb [expr {$pmos_y - 2.86}]
    rect m2 [expr {$xb - 0.13}] [expr {$pmos_y - 2.86}] [expr {$xb + 0.13}] $track(ibias)
}

# ROW TO ROW
# det_out and vcas on metal 3
foreach {net x y} [list det_out 9.1 $upper vcas 12.2 $upper] {
    via2 $x $y
    via2 $x $track($net)
    rect m3 [expr {$x - 0.165}] $y [expr {$x + 0.165}] $track($net)
}

# Drops to C1
# The rf_bias stub on metal 3 must stay 1.34 um clear of the MIM units (capm.11).
set drop_x $left(xmr)
rect m2 [expr {$drop_x - 0.13}] 76.61 [expr {$drop_x + 0.13}] $lower
via2 $drop_x 76.75
rect m3 [expr {$drop_x - 0.165}] 76.04 [expr {$drop_x + 0.165}] 76.915
via3 $drop_x 76.2

via1 1.3 [expr {$row_y - 1.285}]
rect m2 1.17 76.8 1.43 [expr {$row_y - 1.285}]
via2 1.3 76.8
rect m3 1.135 74.0 1.465 76.8

# PORTS
pin rf_gate m2 0 [expr {$row_y - 0.13}] [expr {$left(xm1) + 0.16}] [expr {$row_y + 0.13}]
pin rf_bias m4 11.605 74.79 12.6 76.5
pin ibias m2 0.5 [expr {$track(ibias) - 0.2}] 1.2 [expr {$track(ibias) + 0.2}]
pin det_out m2 [expr {$pmos_right - 0.7}] [expr {$track(det_out) - 0.2}] $pmos_right [expr {$track(det_out) + 0.2}]
pin vdd m2 [expr {$pmos_right - 0.7}] [expr {$track(vdd) - 0.2}] $pmos_right [expr {$track(vdd) + 0.2}]
pin vss m1 0.5 [expr {$row_y - 1.4}] 1.0 [expr {$row_y - 1.17}]

file mkdir build/layout
gds write build/layout/detector.gds
quit -noprompt
