#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench.tcl]
source [file join $root benches measure.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set folder [bench::setting SIGNOFF_DIR]
set boltzmann_t [expr {1.380649e-23 * ([bench::setting SIGNOFF_TEMP] + 273.15)}]
set osdi [file join $root build model chain.osdi]
if {![file exists $osdi]} {
    return -code error "$osdi is missing; run make model"
}

set carrier 915e6
set code 21
set edge 20e-9
set pattern {1 0 1 1 0 0 1 0}
set lead 2e-6
set bit_time 4e-6
set offsets {1.55e-6 2.45e-6}
set thresholds_mv {1.5 3.0 4.5}
set target_mv 3.0
set sensitivity_dbm -52

# A 50 ohm source whose available power is P has an EMF of sqrt(8 R P).
proc emf_peak {dbm} {
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# DETECTOR DEVICES
# The input device, the load diode and the load source are found by their nets,
# because the extraction splits each finger into a device of its own. The input
# device's drain is named from its other end, since a planted layout fault can
# leave that net unlabelled.
proc detector_devices {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set inside 0
    set devices [dict create input {} diode {} source {} drain {}]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+detector\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            break
        }
        if {!$inside || ![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet_01v8)\s} $line -> name drain gate source model]} {
            continue
        }
        set name [string tolower $name]
        set model [string tolower $model]
        if {[regexp {[][]} $name]} {
            return -code error "detector device $name cannot be probed by name; run the extracted detector"
        }
        set probe "@m.xrx.xfe.xdet.$name.m$model"
        set ends [list $drain $source]
        if {[string match *nfet* $model] && $gate eq "rf_gate"} {
            dict lappend devices input $probe
            dict set devices drain [lindex [lsearch -inline -all -not -exact $ends vss] 0]
        } elseif {[string match *pfet* $model] && $gate eq "det_out" && "det_out" in $ends} {
            dict lappend devices diode $probe
        } elseif {[string match *pfet* $model] && $gate eq "ibias" && "det_out" in $ends} {
            dict lappend devices source $probe
        }
    }
    foreach role {input diode source drain} {
        if {[llength [dict get $devices $role]] == 0} {
            return -code error "no $role of the detector's input device and load found in $netlist"
        }
    }
    return $devices
}

proc sum_of {probes field} {
    set terms {}
    foreach probe $probes {
        lappend terms "abs($probe\[$field\])"
    }
    return [join $terms " + "]
}

# FRONT END
# The receiver with its match, the clock held low and the nominal trim code
proc front_end {source} {
    global code
    return [list \
        {*}[bench::models] \
        {*}[bench::receiver_supplies] \
        "vclock clock_source 0 0" \
        "rclock clock_source clk 1k" \
        {*}[bench::static_code $code {{vdig}}] \
        $source \
        "rsource carrier port 50" \
        "xmatch port rf_in rf_bias rf_match" \
        "xrx rf_in rf_bias iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 receiver"]
}

proc burst {on off {level 1}} {
    global edge
    return [format "0 0 %.6g 0 %.6g %.6g %.6g %.6g %.6g 0" $on [expr {$on + $edge}] $level $off $level [expr {$off + $edge}]]
}

proc cost_lines {} {
    global root
    return [list "rusage totiter" "shell tclsh $root/benches/cpu_time.tcl"]
}

# SMALL SIGNAL AND NOISE
# vn and vl are Id/gm of the input device and of the load diode, k the diode's
# share of the load current. The gate amplitude per volt of EMF comes through
# the frozen match at 915 MHz, and the amplifier's gain and corners from det_out,
# driven there by a current.
# KLU gives wrong .noise results, so this run keeps the Sparse solver. The
# comparator samples whatever reaches its inputs, so the noise that the
# missed-wake estimate uses runs from 10 Hz to 100 MHz; the second noise run
# covers the plan's band of 1 kHz to 1 MHz.
set devices [detector_devices [bench::setting SIGNOFF_NETLIST]]
set small_signal_run [bench::start model_small_signal [list \
    {*}[front_end "vcarrier carrier 0 dc 0 ac 1"] \
    "idrive 0 xrx.det_out dc 0 ac 0" \
    "iinject 0 xrx.xbb.ref_in dc 0 ac 0" \
    ".options sparse" \
    ".control" \
    "set num_threads=1" \
    "op" \
    "let vq = v(xrx.det_out)" \
    "let vo = v(xrx.xbb.amp_out)" \
    "let input_vds = v(xrx.xfe.xdet.[dict get $devices drain])" \
    "let input_id = [sum_of [dict get $devices input] id]" \
    "let input_gm = [sum_of [dict get $devices input] gm]" \
    "let diode_id = [sum_of [dict get $devices diode] id]" \
    "let diode_gm = [sum_of [dict get $devices diode] gm]" \
    "let source_id = [sum_of [dict get $devices source] id]" \
    "let vn = input_id / input_gm" \
    "let vl = diode_id / diode_gm" \
    "let k = diode_id / (diode_id + source_id)" \
    "print vq vo vn vl k input_id input_vds" \
    "ac lin 1 $carrier $carrier" \
    "let am = mag(v(xrx.xfe.rf_gate))" \
    "print am" \
    "alter vcarrier ac = 0" \
    "alter idrive ac = 1" \
    "ac dec 40 10 100meg" \
    "let gain_curve = mag(v(xrx.xbb.amp_out) / v(xrx.det_out))" \
    "meas ac gain find gain_curve at=100k" \
    "meas ac gain_peak max gain_curve" \
    "let corner = gain_peak / sqrt(2)" \
    "meas ac fbw when gain_curve=corner fall=last" \
    "meas ac fhp when gain_curve=corner rise=1" \
    "alter idrive ac = 0" \
    "alter iinject ac = 1" \
    "ac dec 40 10 100meg" \
    "let rt_curve = mag(v(xrx.xbb.ref_in) - v(xrx.xbb.ref))" \
    "let node_curve = mag(v(xrx.xbb.ref_in))" \
    "meas ac rt find rt_curve at=10" \
    "meas ac node_low find node_curve at=10" \
    "let node_corner = node_low / sqrt(2)" \
    "meas ac ref_in_pole when node_curve=node_corner fall=1" \
    "let ref_in_c = 1 / (2 * pi * ref_in_pole * node_low)" \
    "print ref_in_c" \
    "alter iinject ac = 0" \
    "noise v(xrx.xbb.amp_out, xrx.xbb.ref_in) vcarrier dec 10 10 100meg" \
    "let sampled_noise = onoise_total" \
    "print sampled_noise" \
    "noise v(xrx.xbb.amp_out, xrx.xbb.ref_in) vcarrier dec 10 1k 1meg" \
    "let band_noise = onoise_total" \
    "print band_noise" \
    {*}[cost_lines] \
    ".endc"]]

# CARRIER RECORDS
# Both records start from the operating point. The -60 dBm burst gives the
# model its scale and, 0.23 us after the carrier stops, the release pole; the
# -45 dBm burst is the comparison. The step is read over the last 100 ns of
# each burst.
set low_burst {0.05e-6 0.65e-6}
set low_stop 0.9e-6
set high_burst {0.05e-6 0.85e-6}
proc carrier_deck {dbm on off stop} {
    global carrier
    set release_measures {}
    if {$stop > $off} {
        lappend release_measures [format "meas tran released find v(xrx.det_out) at=%.6g" $stop]
    }
    return [list \
        {*}[front_end "venvelope envelope 0 pwl([burst $on $off])"] \
        [format "bcarrier carrier 0 v = %.6g * v(envelope) * sin(%.10g * time)" [emf_peak $dbm] [expr {2 * acos(-1) * $carrier}]] \
        ".save v(xrx.det_out)" \
        [format ".tran 0.1n %.6g 0 50p" $stop] \
        ".control" \
        "set num_threads=1" \
        "run" \
        "meas tran rest find v(xrx.det_out) at=0" \
        [format "meas tran burst avg v(xrx.det_out) from=%.6g to=%.6g" [expr {$off - 100e-9}] $off] \
        {*}$release_measures \
        {*}[cost_lines] \
        ".endc"]
}
set low_run [bench::start model_low [carrier_deck -60 {*}$low_burst $low_stop]]
set high_run [bench::start model_high [carrier_deck -45 {*}$high_burst [lindex $high_burst 1]]]

set small_signal [measure::read_values [bench::finish $small_signal_run] \
    {vq vo vn vl k input_id input_vds am gain fbw fhp rt node_low ref_in_c sampled_noise band_noise}]
set low [measure::read_values [bench::finish $low_run] {rest burst released}]
set high [measure::read_values [bench::finish $high_run] {rest burst}]
dict with small_signal {}
set low_step [expr {[dict get $low rest] - [dict get $low burst]}]
set high_step [expr {[dict get $high rest] - [dict get $high burst]}]
if {$low_step <= 0 || $high_step <= 0} {
    return -code error "the detector step is not positive: $low_step at -60 dBm, $high_step at -45 dBm"
}

# The release pole comes from the share of the -60 dBm step left when the
# record ends, counted from the middle of the carrier's falling edge.
set remaining [expr {([dict get $low rest] - [dict get $low released]) / $low_step}]
if {$remaining <= 0.001 || $remaining >= 0.999} {
    return -code error "the release left $remaining of the step, too little or too much to give its pole"
}
set release_time [expr {$low_stop - [lindex $low_burst 1] - 0.5 * $edge}]
set fp [expr {-log($remaining) / (2 * acos(-1) * $release_time)}]

puts [format "input_vds_mv = %.2f" [expr {1e3 * $input_vds}]]
puts [format "vn_mv = %.3f" [expr {1e3 * $vn}]]
puts [format "vl_mv = %.3f" [expr {1e3 * $vl}]]
puts [format "diode_share = %.4f" $k]
puts [format "gate_gain = %.4f" $am]
puts [format "release_pole_khz = %.1f" [expr {1e-3 * $fp}]]
puts [format "transistor_step_60dbm_mv = %.4f" [expr {1e3 * $low_step}]]
puts [format "transistor_step_45dbm_mv = %.3f" [expr {1e3 * $high_step}]]

# MODEL
proc chain_model {scale} {
    global osdi vdd vq vo vn vl k am gain fhp fbw fp
    return [list \
        ".model match tidewake_match am=$am" \
        ".model detector tidewake_detector vq=$vq vn=$vn vl=$vl k=$k ag=$scale fp=$fp" \
        ".model amplifier tidewake_amplifier vq=$vq vo=$vo gain=$gain fhp=$fhp fbw=$fbw" \
        ".model comparator tidewake_comparator vdd=$vdd vs=1e-3" \
        ".control" \
        "pre_osdi $osdi" \
        ".endc"]
}

# SCALE AT -60 dBM
# The share ag of the gate amplitude that reaches the channel is the model's
# only free parameter. It is set so that the model gives the transistors' step
# on the same -60 dBm burst; the step is quadratic there, so ag moves as the
# square root of the ratio. The -45 dBm burst is read from the same runs.
proc model_bursts {scale pass} {
    global low_burst low_stop high_burst
    set lines [chain_model $scale]
    lappend lines \
        [format "vlow emf_low 0 pwl(%s)" [burst {*}$low_burst [emf_peak -60]]] \
        [format "vhigh emf_high 0 pwl(%s)" [burst {*}$high_burst [emf_peak -45]]] \
        "nmatch_low emf_low gate_low match" \
        "nmatch_high emf_high gate_high match" \
        "ndetector_low gate_low det_low detector" \
        "ndetector_high gate_high det_high detector" \
        [format ".tran 1n %.6g 0 5n" $low_stop] \
        ".control" \
        "set num_threads=1" \
        "run" \
        [format "meas tran low avg v(det_low) from=%.6g to=%.6g" [expr {[lindex $low_burst 1] - 100e-9}] [lindex $low_burst 1]] \
        [format "meas tran high avg v(det_high) from=%.6g to=%.6g" [expr {[lindex $high_burst 1] - 100e-9}] [lindex $high_burst 1]] \
        {*}[cost_lines] \
        ".endc"
    set values [measure::read_values [bench::run model_scale_$pass $lines] {low high}]
    return [list [expr {$::vq - [dict get $values low]}] [expr {$::vq - [dict get $values high]}]]
}
set scale 1.0
for {set pass 0} {$pass < 4} {incr pass} {
    lassign [model_bursts $scale $pass] model_low model_high
    set ratio [expr {$low_step / $model_low}]
    if {abs($ratio - 1.0) < 0.002} {
        break
    }
    set scale [expr {$scale * sqrt($ratio)}]
}
if {abs($ratio - 1.0) >= 0.002} {
    return -code error "the model's -60 dBm step did not reach the transistors' (ratio $ratio)"
}
puts [format "amplitude_share = %.4f" $scale]
puts [format "model_step_45dbm_mv = %.3f" [expr {1e3 * $model_high}]]
puts [format "detector_error_pct = %.2f" [expr {100.0 * abs($model_high - $high_step) / $high_step}]]

# NOISE AT THE COMPARATOR INPUT
# From .noise of amp_out against ref_in, with the comparator's input pair as a
# load only, referred to the amplifier input by the gain. The body of Rt makes
# no noise in ngspice, so its thermal noise is added by hand: 4kT/Rt through
# the impedance at ref_in integrates to kT/C times that impedance over Rt.
set rt_noise [expr {sqrt($boltzmann_t / $ref_in_c * $node_low / $rt) / $gain}]
set sigma [expr {hypot($sampled_noise / $gain, $rt_noise)}]
puts [format "noise_band_mv = %.4f" [expr {1e3 * $band_noise / $gain}]]
puts [format "noise_rt_mv = %.4f" [expr {1e3 * $rt_noise}]]
puts [format "noise_sigma_mv = %.4f" [expr {1e3 * $sigma}]]

# MISSED-WAKE CURVE
# Every power of the curve runs in one record, each through a chain of its own.
# The pattern follows a carrier-off lead, and each bit is read 1.55 us and
# 2.45 us after it starts, the ends of the range of the sample nearest mid-bit.
set powers {}
for {set dbm -60} {$dbm <= -40} {incr dbm} {
    lappend powers $dbm
}
set envelope [bench::envelope $pattern $lead $bit_time $edge]
set stop [expr {$lead + [llength $pattern] * $bit_time}]
set reference [expr {$vo + $gain * 1e-3 * $target_mv}]

set lines [chain_model $scale]
lappend lines "vreference reference 0 $reference"
set names {}
foreach dbm $powers {
    set chain [string map {- m} $dbm]
    set peak [emf_peak $dbm]
    set points {}
    foreach {at value} $envelope {
        lappend points $at [expr {$value * $peak}]
    }
    lappend lines \
        "vemf_$chain emf_$chain 0 pwl($points)" \
        "nmatch_$chain emf_$chain gate_$chain match" \
        "ndetector_$chain gate_$chain det_$chain detector" \
        "namplifier_$chain det_$chain amp_$chain amplifier" \
        "ncomparator_$chain amp_$chain reference data_$chain comparator"
}
lappend lines [format ".tran 10n %.6g 0 20n" $stop] ".control" "set num_threads=1" "run"
foreach dbm $powers {
    set chain [string map {- m} $dbm]
    foreach offset $offsets phase {early late} {
        for {set index 0} {$index < [llength $pattern]} {incr index} {
            set at [expr {$lead + $index * $bit_time + $offset}]
            set name ${phase}_${chain}_$index
            lappend names $name data_$name
            lappend lines \
                [format "meas tran %s find v(amp_%s) at=%.6g" $name $chain $at] \
                [format "meas tran data_%s find v(data_%s) at=%.6g" $name $chain $at]
        }
    }
}
lappend lines {*}[cost_lines] ".endc"
set samples [measure::read_values [bench::run model_pattern $lines] $names]

# The comparator's own decisions on the model, without noise
set curve [open [file join $folder missed_wake.csv] w]
puts $curve "# power_dbm, missed-wake probability at thresholds of [join $thresholds_mv {, }] mV, model bit errors"
foreach dbm $powers {
    set chain [string map {- m} $dbm]
    set phases {}
    set errors 0
    foreach phase {early late} {
        set signals {}
        set levels {}
        for {set index 0} {$index < [llength $pattern]} {incr index} {
            lappend signals [expr {([dict get $samples ${phase}_${chain}_$index] - $vo) / $gain}]
            lappend levels [dict get $samples data_${phase}_${chain}_$index]
        }
        lappend phases $signals
        incr errors [measure::bit_errors [measure::bits $levels $vdd] $pattern]
    }
    set row [list $dbm]
    foreach threshold $thresholds_mv {
        set missed [measure::missed_wake_worst $phases $pattern [expr {1e-3 * $threshold}] $sigma]
        lappend row [format %.4g $missed]
        if {$dbm == $sensitivity_dbm && $threshold == $target_mv} {
            set missed_wake $missed
        }
    }
    lappend row $errors
    puts $curve [join $row ", "]
    puts "curve: $row"
}
close $curve
puts [format "missed_wake_ppm = %.4g" [expr {1e6 * $missed_wake}]]
