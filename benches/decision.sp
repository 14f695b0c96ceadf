* tidewake comparator decisions at half a trim step about the amplifier's level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias_mirrors.spice
.include build/xschem/amplifier.spice
.include build/xschem/trim_dac.spice
.include build/xschem/comparator.spice
.param vdd=1.8 vdig=1.8

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 20n

* AMPLIFIER AT REST
* Its operating point gives the input level at the corner. It is loaded as in
* the stability testbench and joins the comparator only through vlevel.
vdet det_source 0 {vdd-0.45}
rdet det_source amp_in 500k
cdet amp_in 0 0.1p
vtrim_high trim_high 0 {vdig}
rtrim4 trim_high trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim_high trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim_high trim0 1k
xbias iref ibias_det ibias_main ibias_replica ibias_feedback ibias_dac vdd 0 bias_mirrors
xamp amp_in amp_out ref ibias_main ibias_replica ibias_feedback vdd 0 amplifier
xdac trim4 trim3 trim2 trim1 trim0 ibias_dac ref ref_in vdd 0 trim_dac
xdetload ibias_det ibias_det vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUTS
* +/-1.25 mV on each side, changing sign 0.25 us after every rising clock edge.
* Each side has the amplifier's output impedance, which the extracted amplifier
* gives at tt as 3.0 Mohm at 100 kHz and 46 fF at 100 MHz, with its pole near
* 1.1 MHz as this pair has.
vlevel level 0 0.576
vinp_step inp_source level pulse(-1.25m 1.25m 0.75u 5n 5n 0.995u 2u)
vinn_step inn_source level pulse(1.25m -1.25m 0.75u 5n 5n 0.995u 2u)
rinp inp_source inp 3meg
cinp inp 0 46f
rinn inn_source inn 3meg
cinn inn 0 46f

* CLOCK
* Rising edges at n + 0.5 us
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k

* COMPARATOR
xcmp inp inn clk out vdd 0 comparator
cout out 0 5f ; the logic's input

.control
set num_threads=1
save amp_out out vdd

* INPUT LEVEL
op
let level = v(amp_out)
if level < 0.3 or level > 0.9
  echo "Error: amp_out rests at $&level V, outside its working range"
  quit 1
end
alter vlevel dc = level
set level_v = "$&level"

* DECISIONS
* Eight decisions, inp below inn first. Each is read from out half a period
* after its rising edge and must sit within 10% of a rail.
tran 20n 8.01u
let supply = v(vdd)[0]
let errors = 0
let decision = 0
while decision < 8
  let at = 1e-6 * (decision + 1)
  let expected = decision - 2 * floor(decision / 2)
  let output_v = -1
  meas tran output_v find v(out) at=$&at
  if output_v < 0
    echo "Error: no reading of out at $&at s"
    quit 1
  end
  let high = output_v gt 0.9 * supply
  let low = output_v lt 0.1 * supply
  if (high and expected eq 0) or (low and expected eq 1) or (not high and not low)
    let errors = errors + 1
  end
  let decision = decision + 1
end

* FIGURES
echo "input_level_v = $level_v"
echo "errors = $&errors"

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
