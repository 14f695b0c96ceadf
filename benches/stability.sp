* tidewake baseband amplifier loop stability, gain and bandwidth
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias_mirrors.spice
.include build/xschem/amplifier.spice
.include build/xschem/trim_dac.spice
.include build/xschem/comparator.spice
.param vdd=1.8 vdig=1.8

* SUPPLIES
* The amplifier and the mirrors have sources of their own so that their currents can be read.
vamp vdd_amp 0 {vdd}
vbias vdd_bias 0 {vdd}
vrest vdd_rest 0 {vdd}
iref vdd_bias iref 20n

* DETECTOR OUTPUT
* Thevenin model of det_out at its quiescent level: about 500 kohm and 0.1 pF.
vdet det_source 0 dc {vdd-0.45} ac 1
rdet det_source amp_in 500k
cdet amp_in 0 0.1p

* CLOCK AND TRIM
* Clock held low, trim at the nominal code 21 (10101).
vclock clock_source 0 0
rclock clock_source clk 1k
vtrim_high trim_high 0 {vdig}
rtrim4 trim_high trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim_high trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim_high trim0 1k

* BLOCKS
xbias iref ibias_det ibias_main ibias_replica ibias_feedback_bias ibias_dac vdd_bias 0 bias_mirrors
vfeedback ibias_feedback ibias_feedback_bias 0
xamp amp_in amp_out ref ibias_main ibias_replica ibias_feedback vdd_amp 0 amplifier
xdac trim4 trim3 trim2 trim1 trim0 ibias_dac ref ref_in vdd_rest 0 trim_dac
xcmp amp_out ref_in clk data vdd_rest 0 comparator
cdata data 0 5f

* The detector's diode load stands on ibias_det.
xdetload ibias_det ibias_det vdd_rest vdd_rest sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
* As at the receiver level.
cw_det_out amp_in 0 3f
cw_amp_out amp_out 0 4f
cw_ref ref 0 4f
cw_ref_in ref_in 0 3f
cw_ibias_det ibias_det 0 5f
cw_ibias_main ibias_main 0 5f
cw_ibias_replica ibias_replica 0 5f
cw_ibias_feedback ibias_feedback 0 5f
cw_ibias_dac ibias_dac 0 5f

* OUTPUT INJECTION
* AC current into amp_out, off for the gain run.
iinject 0 amp_out dc 0 ac 0

.control
set num_threads=1
save amp_out amp_in ref xamp.gn vamp#branch vbias#branch vfeedback#branch

* OPERATING POINT
op
let output_level = v(amp_out)
let reference_level = v(ref)
if output_level < 0.25 or output_level > 0.9
  echo "Error: amp_out sits at $&output_level V, outside its working range"
end
let amplifier_na = -i(vamp) * 1e9
let bias_na = -i(vbias) * 1e9
let feedback_pa = i(vfeedback) * 1e12

* LOOP GAIN
* The whole loop runs through the NMOS gate gn: the feedback capacitor, the
* pseudo-resistor and the coupling to the PMOS gate all meet there, so the
* forward gain is taken from gn to amp_out with the detector driving amp_in,
* and the feedback fraction from amp_out back to gn with a current injected
* at amp_out. The product is the return ratio at gn. It neglects the small
* paths that bypass gn (drain-gate overlap of the PMOS cascodes into the bias
* diode, and the replica's own coupling through ref).
ac dec 40 10 100Meg
let forward = v(amp_out) / v(xamp.gn)
let transfer = v(amp_out) / v(amp_in)
alter vdet ac = 0
alter iinject ac = 1
ac dec 40 10 100Meg
let fraction = v(xamp.gn) / v(amp_out)
let loop = -ac1.forward * fraction
let loop_magnitude = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_magnitude=1 fall=last
meas ac unity_phase find loop_phase at=unity
let margin = 180 + unity_phase

* CLOSED-LOOP RESPONSE
setplot ac1
let gain = mag(transfer)
let open_gain = mag(forward)
meas ac gain_mid find gain at=100k
meas ac forward_mid find open_gain at=10k
meas ac gain_peak max gain
let gain_corner = gain_peak / sqrt(2)
meas ac upper_corner when gain=gain_corner fall=last
meas ac lower_corner when gain=gain_corner rise=1

* FIGURES
echo "phase_margin_deg = $&ac2.margin"
echo "crossing_hz = $&ac2.unity"
echo "closed_loop_gain = $&gain_mid"
echo "open_loop_gain = $&forward_mid"
echo "bandwidth_hz = $&upper_corner"
echo "highpass_hz = $&lower_corner"
echo "output_level_v = $&op1.output_level"
echo "reference_level_v = $&op1.reference_level"
echo "amplifier_current_na = $&op1.amplifier_na"
echo "bias_current_na = $&op1.bias_na"
echo "feedback_current_pa = $&op1.feedback_pa"

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
