* tidewake supply current, clock running, carrier off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tcl/receiver.spice
.include benches/rf_match.inc
.param vdd=1.8 vdig=1.8

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 20n

* CLOCK AND TRIM AT THE NOMINAL CODE 21
vclock clock_source 0 pulse(0 {vdig} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
vtrim4 trim_source4 0 {vdig}
rtrim4 trim_source4 trim4 1k
vtrim3 trim_source3 0 0
rtrim3 trim_source3 trim3 1k
vtrim2 trim_source2 0 {vdig}
rtrim2 trim_source2 trim2 1k
vtrim1 trim_source1 0 0
rtrim1 trim_source1 trim1 1k
vtrim0 trim_source0 0 {vdig}
rtrim0 trim_source0 trim0 1k

* RECEIVER
rport port 0 50
xmatch port rf_in rf_bias rf_match
xrx rf_in rf_bias iref clk trim4 trim3 trim2 trim1 trim0 data vdd 0 receiver
cdata data 0 5f

.csparam supply={vdd}

.control
save i(vsupply)
tran 5n 15u

* Ten whole clock cycles after the first decisions have flushed the latch state.
meas tran supply_avg avg i(vsupply) from=5u to=15u
let current_ua = -supply_avg * 1e6
let power_uw = -supply_avg * supply * 1e6
print current_ua power_uw

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
