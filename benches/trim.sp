* tidewake trim DAC steps at the comparator reference, carrier off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tcl/receiver.spice
.include benches/rf_match.inc
.param vdd=1.8 vdig=1.8

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 20n

* CLOCK LOW, TRIM CODE COUNTING UP
* The code steps from 0 to 31, one code every 2 us, and ref_in is read 1.9 us
* into each code.
vclock clock_source 0 0
rclock clock_source clk 1k
vtrim0 trim0_drive 0 pulse(0 {vdig} 2u 5n 5n 1.995u 4u)
vtrim1 trim1_drive 0 pulse(0 {vdig} 4u 5n 5n 3.995u 8u)
vtrim2 trim2_drive 0 pulse(0 {vdig} 8u 5n 5n 7.995u 16u)
vtrim3 trim3_drive 0 pulse(0 {vdig} 16u 5n 5n 15.995u 32u)
vtrim4 trim4_drive 0 pulse(0 {vdig} 32u 5n 5n 31.995u 64u)
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* RECEIVER
rport port 0 50
xmatch port rf_in rf_bias rf_match
xrx rf_in rf_bias iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 receiver
cdata data 0 5f ; the logic's input on data

.control
set num_threads=1
save v(xrx.xbb.ref_in) v(xrx.xbb.ref)
tran 10n 64u 0 500n

* LEVELS
* ref_in against ref at the end of each code's 2 us.
let offset = vector(32)
let code = 0
while code < 32
  let at = 2e-6 * code + 1.9e-6
  meas tran level find v(xrx.xbb.ref_in) at=$&at
  meas tran base find v(xrx.xbb.ref) at=$&at
  let offset[code] = level - base
  let code = code + 1
end

* STEPS
* The smallest step between adjacent codes against the mean size of a step, so
* that a code that steps back shows at once.
let steps = vector(31)
let index = 0
while index < 31
  let steps[index] = offset[index + 1] - offset[index]
  let index = index + 1
end
let lsb_mv = 1e3 * mean(abs(steps))
let step_min_lsb = 1e3 * vecmin(steps) / lsb_mv
let step_max_lsb = 1e3 * vecmax(steps) / lsb_mv
echo "lsb_mv = $&lsb_mv"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
