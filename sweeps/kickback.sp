* tidewake comparator kickback on amp_out and ref_in
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tcl/receiver.spice
.include benches/rf_match.inc
.param vdd=1.8 vdig=1.8

* SUPPLY, CLOCK AND TRIM
* Rising clock edges at n + 0.5 us, trim at the calibrated code 22 (10110).
vsupply vdd 0 {vdd}
iref vdd iref 20n
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
vtrim_high trim_high 0 {vdig}
rtrim4 trim_high trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim_high trim2 1k
rtrim1 trim_high trim1 1k
rtrim0 trim0 0 1k

* RECEIVER
rport port 0 50
xmatch port rf_in rf_bias rf_match
xrx rf_in rf_bias iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 receiver
cdata data 0 5f ; the logic's input on data

.control
set num_threads=1
save v(xrx.xbb.amp_out) v(xrx.xbb.ref_in)
tran 1n 5u 0 1n

* Each input's largest excursion after the rising edge at 4.5 us, against its
* level 10 ns before the edge
meas tran output_before find v(xrx.xbb.amp_out) at=4.49u
meas tran output_low min v(xrx.xbb.amp_out) from=4.5u to=4.99u
meas tran output_high max v(xrx.xbb.amp_out) from=4.5u to=4.99u
meas tran reference_before find v(xrx.xbb.ref_in) at=4.49u
meas tran reference_low min v(xrx.xbb.ref_in) from=4.5u to=4.99u
meas tran reference_high max v(xrx.xbb.ref_in) from=4.5u to=4.99u
let kick_output_mv = 1e3 * (output_low - output_before)
let kick_output_up_mv = 1e3 * (output_high - output_before)
let kick_reference_mv = 1e3 * (reference_low - reference_before)
let kick_reference_up_mv = 1e3 * (reference_high - reference_before)
print kick_output_mv kick_output_up_mv kick_reference_mv kick_reference_up_mv

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
