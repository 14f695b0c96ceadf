#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rfmos.tcl]
source [file join $root tcl rf_devices.tcl]

set frequency 915e6
set source_ohm 50.0
set inductor_q 30.0
set omega [expr {2 * acos(-1) * $frequency}]

set kit_lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set detector [file join $root build xschem detector.spice]
foreach path [list $kit_lib $detector] {
    if {![file exists $path]} {
        puts stderr "match: $path is missing"
        exit 1
    }
}
set gate_ohm [rfmos::get rg $rf_device(det_w) $rf_device(det_l) $rf_device(det_nf)]

# AC DECK
# The 1 H inductor carries rf_bias to the gate at DC and the 1 F capacitor
# couples the probe, so the probe current is the detector's alone. A second
# probe reads the impedance of rf_bias, which sits in the inductor's branch.
# The deck and its log stay in build/match.
set run_dir [file join $root build match]
file mkdir $run_dir

# SCHEMATIC ESTIMATE
# The match was computed once from the schematic with estimated wire loads and is
# frozen since the detector was drawn. The drawn detector's schematic has no wire
# loads, so they are put back here, in a copy, to give the same estimate again.
set channel [open $detector]
set netlist [read $channel]
close $channel
set wire_loads "Cw_x x vss 2f\nCw_vcas vcas vss 2f\nCw_rf_gate rf_gate vss 2f\n.ends"
if {[regexp -line {^Cw_} $netlist] || ![regsub -line {^\.ends\s*$} $netlist $wire_loads netlist]} {
    puts stderr "match: $detector is not the detector's schematic without wire loads"
    exit 1
}
set detector [file join $run_dir detector_estimate.spice]
set channel [open $detector w]
puts -nonewline $channel $netlist
close $channel

set deck [file join $run_dir match.sp]
set out [open $deck w]
puts $out "* detector input admittance for the L-match
.lib $kit_lib tt
.include $detector
.param vdd=1.8
vdd vdd 0 {vdd}
ibias ibias 0 75n
xdet rf_gate rf_bias ibias det_out vdd 0 detector
cload det_out 0 0.5p
cwire det_out 0 3f
rg rf_in rf_gate $gate_ohm
lfeed rf_bias rf_in 1
cprobe probe rf_in 1
vprobe probe 0 dc 0 ac 1
cbias bias_probe rf_bias 1
vbias bias_probe 0 dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
option noinit
op
print v(rf_bias) v(rf_gate) v(det_out)
ac lin 1 $frequency $frequency
let yin = -i(vprobe)
print real(yin) imag(yin)
alter vprobe ac = 0
alter vbias ac = 1
ac lin 1 $frequency $frequency
let ybias = -i(vbias)
print real(ybias) imag(ybias)
rusage totiter
shell tclsh [file join $root benches cpu_time.tcl]
quit
.endc
.end"
close $out

# ngspice needs the kit's compatibility mode before it reads the models.
set init [open [file join $run_dir .spiceinit] w]
puts $init "set ngbehavior=hsa\nset ng_nomodcheck"
close $init

set previous [pwd]
cd $run_dir
if {[catch {exec ngspice -b match.sp -o match.log 2>@1} message]} {
    cd $previous
    puts stderr "match: ngspice failed\n$message"
    exit 1
}
cd $previous
set channel [open [file join $run_dir match.log]]
set log [read $channel]
close $channel

proc read_value {log name} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)" $log -> value]} {
        puts stderr "match: no $name in the ngspice output\n$log"
        exit 1
    }
    return $value
}

set rf_bias_volt [read_value $log v(rf_bias)]
if {$rf_bias_volt < 0.2 || $rf_bias_volt > 1.0} {
    puts stderr "match: implausible rf_bias of $rf_bias_volt V"
    exit 1
}
set load_g [read_value $log real(yin)]
set load_b [read_value $log imag(yin)]
set lines [regexp -all -inline -line {^real\(ybias\) = \S+|^imag\(ybias\) = \S+} $log]
set bias_g [lindex [split [lindex $lines 0] =] 1]
set bias_b [lindex [split [lindex $lines 1] =] 1]
if {$bias_g eq "" || $bias_b eq ""} {
    puts stderr "match: no rf_bias admittance in the ngspice output"
    exit 1
}
if {$load_b <= 0} {
    puts stderr "match: input susceptance $load_b S is not capacitive"
    exit 1
}

# COMPLEX HELPERS
proc cinv {re im} {
    set mag [expr {$re * $re + $im * $im}]
    return [list [expr {$re / $mag}] [expr {-$im / $mag}]]
}

# Impedance seen by the source after the shunt branch: the detector admittance
# in parallel with the lossy inductor in series with rf_bias to ground.
proc parallel_z {inductance} {
    global omega inductor_q load_g load_b bias_g bias_b
    lassign [cinv $bias_g $bias_b] bias_r bias_x
    set branch_r [expr {$omega * $inductance / $inductor_q + $bias_r}]
    set branch_x [expr {$omega * $inductance + $bias_x}]
    lassign [cinv $branch_r $branch_x] branch_g branch_b
    return [cinv [expr {$load_g + $branch_g}] [expr {$load_b + $branch_b}]]
}

# SOLVE FOR L
# The real part of parallel_z rises from the loss resistance toward the
# parallel resonance, so the 50 ohm point is bracketed from below.
set low 1e-9
set high $low
while {[lindex [parallel_z $high] 0] < $source_ohm} {
    set low $high
    set high [expr {$high * 1.05}]
    if {$high > 1e-5} {
        puts stderr "match: no inductance gives $source_ohm ohm"
        exit 1
    }
}
for {set step 0} {$step < 100} {incr step} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex [parallel_z $middle] 0] < $source_ohm} {
        set low $middle
    } else {
        set high $middle
    }
}
set inductance [expr {($low + $high) / 2}]
lassign [parallel_z $inductance] match_r match_x
if {$match_x <= 0} {
    puts stderr "match: the matched point is capacitive ($match_x ohm), no series capacitor fits"
    exit 1
}
set series_c [expr {1.0 / ($omega * $match_x)}]
set loss_r [expr {$omega * $inductance / $inductor_q}]
set input_c [expr {$load_b / $omega}]

set include [expr {$argc > 0 ? [lindex $argv 0] : [file join $root benches rf_match.inc]}]
set out [open $include w]
puts $out [format {* Generated by tcl/match.tcl from the detector's input admittance at typical; do not edit.
* Frozen at the schematic estimate (wire loads of 2 fF on rf_gate, x and vcas), never recomputed from the layout.
* Detector with Rg at 915 MHz: G = %.4g S, B = %.4g S (%.2f fF), rf_bias %.4f V
* Inductor Q of %g at 915 MHz through its series loss resistance
.subckt rf_match port rf_in rf_bias
* Series C and shunt L turn the detector's admittance into 50 ohm at 915 MHz;
* rloss is the inductor's loss at its Q.
cs port rf_in %.5g
lm rf_in loss %.5g
rloss loss rf_bias %.5g
.ends rf_match} $load_g $load_b [expr {$input_c * 1e15}] $rf_bias_volt $inductor_q $series_c $inductance $loss_r]
close $out

puts [format "input_c_ff = %.3f" [expr {$input_c * 1e15}]]
puts [format "inductance_nh = %.3f" [expr {$inductance * 1e9}]]
puts [format "series_c_ff = %.3f" [expr {$series_c * 1e15}]]
puts [format "loss_ohm = %.3f" $loss_r]
