load trim_dac -silent

source layout/primitives.tcl

# Rt as equal straight segments in series
set rt_segments 12
set rt_length 33.86

# UNIT ARRAY
# Every bit's units are placed point-symmetric about the centre of the PMOS
# rows, the unit of bit 0 on it and the 16 of bit 4 around it, so that a
# linear gradient moves every bit by the same fraction. The sink matches no
# PMOS device, so a gradient across the array only moves the flip code, which
# the search takes up. Its two NMOS rows stand below the PMOS rows, next to the
# steering pairs to keep ref_in short, with its units in pairs mirrored about
# their own centre. Codes: a digit is a unit source of that bit, D the diode
# MPD, F the sink's feed MPF, S a sink unit, N the sink's diode MND and x a
# dummy. Every row also ends in a dummy.
set rows {
    {p {x 2 3 4 3 2 D}}
    {p {1 4 4 4 4 4 3}}
    {p {3 4 4 0 4 4 3}}
    {p {3 4 4 4 4 4 1}}
    {p {F 2 3 4 3 2 x}}
    {n {x S S S S S N}}
    {n {x S S S S S x}}
}

array set count {0 0 1 0 2 0 3 0 4 0 S 0 x 0}

proc array_row {codes type} {
    global count
    set units [list [list dummy_[incr count(x)] $type 1 4 1]]
    foreach code $codes {
        switch $code {
            x {lappend units [list dummy_[incr count(x)] $type 1 4 1]}
            D {lappend units {MPD pfet_01v8 1 4 1 ibias vdd ibias}}
            F {lappend units {MPF pfet_01v8 1 4 1 ibias vdd nbias}}
            N {lappend units {MND nfet_01v8 1 4 1 nbias vss nbias}}
            S {lappend units [list MNS[incr count(S)] nfet_01v8 1 4 1 nbias vss ref_in]}
            default {
                lappend units [list MPU${code}_[incr count($code)] pfet_01v8 1 4 1 ibias vdd src$code]
            }
        }
    }
    lappend units [list dummy_[incr count(x)] $type 1 4 1]
}

# The channels between PMOS rows all hold eight tracks, so those rows keep
# one pitch and the mirrored pairs stay centred. The drains of the row above
# drop to the upper tracks, the most significant bit's first, and the gates of
# the row below rise to the lowest, so no drop of a steering node crosses a
# bias track. Empty tracks keep the steering nodes off their neighbours.
set channels {
    {src4 gap src3 gap/b src2 gap/c vdd ibias}
    {src4 gap src3 gap/b src1 gap/c vdd ibias}
    {src4 gap src3 gap/b src0 gap/c vdd ibias}
    {src4 gap src3 gap/b src1 gap/c vdd ibias}
    {src4 gap src3 gap/b src2 gap/c vdd nbias}
    {ref_in gap vss gap/b nbias}
    {vss gap ref_in}
}

# BIAS DECOUPLING
# Two MIM units from ibias to vdd above the array. A change of code swings the
# steering nodes, which couple onto the units' common gate, and at 2 nA that
# gate takes tens of microseconds to recover, so every unit's current would
# lag a large change of code by a fraction of a step. The 2 nA diode alone
# charges them at power-up, so larger units delay the receiver's start-up.
mim_row 10 {{CD_1 ibias vdd} {CD_2 ibias vdd}} decoupling {ibias vdd}

channel c0 {ibias}
set index 0
foreach entry $rows keys $channels {
    lassign $entry kind codes
    set type [expr {$kind eq "p" ? "pfet_01v8" : "nfet_01v8"}]
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    row [array_row $codes $type] 1 c$index c[incr index] $keys $rail
}
set array_right $row_right

# STEERING PAIRS AND INVERTERS
# The steering pairs stand under the middle of the array, where the steering
# nodes come down on metal 3 spines from the drains of their units. The rows
# keep the pitch of shared rings. The PMOS inverter row is moved by half a
# pitch, so that its drains never share a column with the steering gates in
# the channel between, nor its gates with the NMOS inverter gates.
set pitch 1.58
set centre [expr {[ring_half 4 1] + 4 * (2 * [ring_half 4 1] - 0.17) + 2.145}] ;# drain of the middle unit
set steer_x [expr {$centre - 5.5 * $pitch}]
set steering {{dummy_s1 nfet_01v8 0.42 0.15 1}}
set inverters_p {{dummy_s2 pfet_01v8 0.42 0.15 1}}
set inverters_n {{dummy_s3 nfet_01v8 0.42 0.15 1}}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend steering [list MSR$bit nfet_01v8 0.42 0.15 1 tb$bit src$bit ref] \
        [list MSI$bit nfet_01v8 0.42 0.15 1 t$bit src$bit ref_in]
    lappend inverters_p [list MBP$bit pfet_01v8 0.42 0.15 1 trim$bit vdd tb$bit] \
        [list MCP$bit pfet_01v8 0.42 0.15 1 tb$bit vdd t$bit]
    lappend inverters_n [list MBN$bit nfet_01v8 0.42 0.15 1 trim$bit vss tb$bit] \
        [list MCN$bit nfet_01v8 0.42 0.15 1 tb$bit vss t$bit]
}
lappend steering {dummy_s4 nfet_01v8 0.42 0.15 1}
lappend inverters_p {dummy_s5 pfet_01v8 0.42 0.15 1}
lappend inverters_n {dummy_s6 nfet_01v8 0.42 0.15 1}

set local_keys {}
set gate_keys {}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend local_keys tb$bit t$bit
    lappend gate_keys trim$bit tb$bit
}
channel steer_drains {vss gap ref_in gap/b ref gap/c src4 src3 src2 src1 src0}
row $steering 0 steer_drains steer_gates [concat vdd $local_keys] vss [list $pitch $steer_x]
row $inverters_p 0 steer_gates inverter_gates $gate_keys vdd [list $pitch [expr {$steer_x + $pitch / 2.0}]]
row $inverters_n 1 inverter_gates inverter_drains [concat vss $local_keys] vss [list $pitch $steer_x]

# The two diffusions of a short dummy drop to one rail track, where their via
# pads would leave a notch, so the pads are joined.
foreach {first channel rail} [list $steer_x steer_drains vss \
        [expr {$steer_x + $pitch / 2.0}] steer_gates vdd $steer_x inverter_drains vss] {
    foreach x [list $first [expr {$first + 11 * $pitch}]] {
        set y $track($channel,$rail)
        rect metal1 [expr {$x - 0.38}] [expr {$y - 0.16}] [expr {$x + 0.38}] [expr {$y + 0.16}]
    }
}

# Each inverter output rises to the steering gates on metal 3
proc jumper {net x channels} {
    global track span
    set ys {}
    foreach channel $channels {
        set y $track($channel,$net)
        via via2 $x $y 0.4
        lappend span($channel,$net) $x
        lappend ys $y
    }
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

for {set bit 4} {$bit >= 0} {incr bit -1} {
    set column [expr {$steer_x + (9 - 2 * $bit) * $pitch}]
    jumper tb$bit [expr {$column - 0.4 * $pitch}] {steer_gates inverter_gates inverter_drains}
    jumper t$bit [expr {$column + 0.6 * $pitch}] {steer_gates inverter_drains}
}

# SPINES
# One spine a bit and one for ref_in, beside the middle column, join their
# tracks in every channel. They keep 2.1 um apart, because two steering nodes
# that trade places at a carry load ref_in with twice their coupling.
foreach {net offset} {src0 0 src4 -2.1 src3 2.1 src2 -4.2 src1 4.2 ref_in -6.3} {
    set x [expr {$centre + $offset}]
    set ys {}
    foreach name [array names track *,$net] {
        if {$span($name) eq {}} continue
        via via2 $x $track($name) 0.4
        lappend span($name) $x
        lappend ys $track($name)
    }
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# TRUNKS
set x -1.6
foreach net {ibias vdd} {
    set trunk_x(left,$net) $x
    set x [expr {$x - $trunk_pitch}]
}
set left_edge [expr {$x + $trunk_pitch - 0.7}]
set x [expr {$array_right + 1.5}]
foreach net {nbias vss} {
    set trunk_x(right,$net) $x
    set x [expr {$x + $trunk_pitch}]
}
set right_trunks [expr {$x - $trunk_pitch}]

foreach bit {0 1 2 3 4} {
    lappend span(inverter_gates,trim$bit) $left_edge
}

# RT
# The segments stand upright below the right half of the array, beside the
# inverters, and are joined on metal 1, at the bottom for each even segment
# and the one after it and at the top for the others. Both ends are at the
# top, where the ref_in and ref tracks of the steering channel reach them.
set rt_pitch 0.83
set rt_width [expr {($rt_segments - 1) * $rt_pitch + 1.48}]
set rt_body [expr {$rt_length - 0.16}]
set rt_height [expr {$rt_body + 2 * 2.16 + 1.13}]
set rt_left [expr {$steer_x + 12 * $pitch + 1.5}]
set contact_top [expr {$track(steer_drains,ref_in) + 0.5}]
set rt_bottom [expr {$contact_top + 0.565 - $rt_height}]
box [um $rt_left] [um $rt_bottom] [um $rt_left] [um $rt_bottom]
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 XRT w 0.35 l $rt_length nx $rt_segments guard 1
set rt_cx [expr {$rt_left + $rt_width / 2.0}]
set contact_bottom [expr {$contact_top - 2 * 2.16 - $rt_body}]
for {set i 0} {$i < $rt_segments - 1} {incr i} {
    set x1 [expr {$rt_cx + ($i - ($rt_segments - 1) / 2.0) * $rt_pitch - 0.125}]
    set x2 [expr {$x1 + $rt_pitch + 0.25}]
    if {$i % 2 == 0} {
        rect metal1 $x1 [expr {$contact_bottom + 0.05}] $x2 [expr {$contact_bottom + 0.9}]
    } else {
        rect metal1 $x1 [expr {$contact_top - 0.9}] $x2 [expr {$contact_top - 0.05}]
    }
}
foreach {net x} [list ref_in [expr {$rt_cx - ($rt_segments - 1) / 2.0 * $rt_pitch}] \
        ref [expr {$rt_cx + ($rt_segments - 1) / 2.0 * $rt_pitch}]] {
    set y $track(steer_drains,$net)
    via metal1 $x $y 0.32
    via via1 $x $y 0.26
    lappend span(steer_drains,$net) $x
}

# TRACKS
tracks
trunks

# PORTS
foreach name [array names trunk_x] {
    lassign [split $name ,] side net
    if {$net eq "nbias"} continue
    set x $trunk_x($name)
    set y [tcl::mathfunc::max {*}$trunk_y($name)]
    pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach net {ref ref_in} {
    set x [tcl::mathfunc::max {*}$span(steer_drains,$net)]
    set y $track(steer_drains,$net)
    pin $net metal2 [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x - 0.4}] [expr {$y + 0.15}]
}
foreach bit {0 1 2 3 4} {
    set y $track(inverter_gates,trim$bit)
    pin trim$bit metal2 [expr {$left_edge - 0.2}] [expr {$y - 0.15}] [expr {$left_edge + 0.4}] [expr {$y + 0.15}]
}

file mkdir build/layout
gds write build/layout/trim_dac.gds
quit -noprompt
