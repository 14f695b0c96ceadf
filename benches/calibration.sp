* tidewake calibration with the logic in the loop, carrier off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tcl/receiver.spice
.include benches/rf_match.inc
.include benches/cosim.inc

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 20n

* CLOCK, RESET AND START
* Rising clock edges fall at n + 0.5 us, clear of the start edge at 3 us.
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 1u 0 1.005u {vdd})
rreset reset_source rst_n 1k
vstart start_source 0 pwl(0 0 3u 0 3.005u {vdd})
rstart start_source start 1k

* RECEIVER AND LOGIC
rport port 0 50
xmatch port rf_in rf_bias rf_match
xrx rf_in rf_bias iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 receiver
xlogic clk rst_n start data trim4 trim3 trim2 trim1 trim0 done saturated vdd 0 calibration_logic

.csparam supply={vdd}

.control
set num_threads=1
save v(start) v(done) v(saturated) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* The search of 28 cycles raises done at 30.5 us; the steps follow the threshold testbench.
tran 10n 34u 0 200n
let half = supply / 2
meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&half rise=1
let cycles = floor((done_time - start_time) * 1e6 + 0.5)

* CODE AFTER DONE
meas tran level4 find v(trim4) at=33.5u
meas tran level3 find v(trim3) at=33.5u
meas tran level2 find v(trim2) at=33.5u
meas tran level1 find v(trim1) at=33.5u
meas tran level0 find v(trim0) at=33.5u
meas tran saturated_level find v(saturated) at=33.5u
let code = 16 * floor(level4 / supply + 0.5) + 8 * floor(level3 / supply + 0.5) + 4 * floor(level2 / supply + 0.5) + 2 * floor(level1 / supply + 0.5) + floor(level0 / supply + 0.5)
let saturated = floor(saturated_level / supply + 0.5)
print cycles
print code
print saturated

* A saturated search hides the flip code behind the clamp, so it is printed only when in range.
if saturated_level < half
  let flip_code = code - 11
  print flip_code
else
  echo "saturated: flip code outside 1 to 20"
end

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
