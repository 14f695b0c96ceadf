* tidewake start-up from a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tcl/receiver.spice
.include benches/rf_match.inc
.param vdd=1.8 vdig=1.8

* SUPPLY RAMP
* The dc values serve the operating point that the ramps must reach. The
* reference is sunk from vdd, so it ramps with the supply and the transient
* starts from a discharged chip.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdd iref dc 20n pwl(0 0 10u 20n)

* CLOCK AND TRIM
* The clock is held low so that kickback does not mask the settling. Trim sits at
* the nominal code 21 and follows the supply like the logic's outputs.
vclock clock_source 0 0
rclock clock_source clk 1k
etrim4 trim4 0 vdd 0 1
rtrim3 trim3 0 1k
etrim2 trim2 0 vdd 0 1
rtrim1 trim1 0 1k
etrim0 trim0 0 vdd 0 1

* RECEIVER
rport port 0 50
xmatch port rf_in rf_bias rf_match
xrx rf_in rf_bias iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 receiver

.control
op
let final_difference = v(xrx.xbb.amp_out) - v(xrx.xbb.ref_in)
let final_output = v(xrx.xbb.amp_out)
let final_reference = v(xrx.xbb.ref)
set final_difference = "$&final_difference"
set final_output = "$&final_output"
set final_reference = "$&final_reference"
tran 0.2u 1.3m
* Settled means the comparator input difference, amp_out and ref each within
* 2 mV of the operating point, so two amplifiers at one rail do not pass.
let error_difference = abs(v(xrx.xbb.amp_out) - v(xrx.xbb.ref_in) - $final_difference)
let error_output = abs(v(xrx.xbb.amp_out) - $final_output)
let error_reference = abs(v(xrx.xbb.ref) - $final_reference)
let last = length(error_difference) - 1
if error_difference[last] >= 2m or error_output[last] >= 2m or error_reference[last] >= 2m
  echo "Error: the receiver has not settled within 2 mV at the end of the 1.3 ms record"
else
  meas tran settle_difference when error_difference=2m cross=last
  meas tran settle_output when error_output=2m cross=last
  meas tran settle_reference when error_reference=2m cross=last
  let difference_settle_us = settle_difference * 1e6
  let output_settle_us = settle_output * 1e6
  let reference_settle_us = settle_reference * 1e6
  let settle_us = difference_settle_us
  if output_settle_us > settle_us
    let settle_us = output_settle_us
  end
  if reference_settle_us > settle_us
    let settle_us = reference_settle_us
  end
  print difference_settle_us output_settle_us reference_settle_us
  print settle_us
end

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
