* tidewake detector alone: input match at 915 MHz and input capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/detector.spice
.include tcl/receiver.spice
.include benches/rf_match.inc
.param vdd=1.8

* SUPPLY AND BIAS
* The mirror's 75 nA for the detector, and the amplifier's input as the load of
* det_out, as in the deck that computed the match.
vdd vdd 0 {vdd}
ibias ibias 0 75n
cload det_out 0 0.5p
cwire det_out 0 3f

* 50 OHM PORT AND MATCH
vport src 0 dc 0 ac 1
rport src port 50
xmatch port rf_match_out rf_bias rf_match
vprobe rf_match_out rf_in dc 0
xfe rf_in rf_bias ibias det_out vdd 0 front_end

.control
set num_threads=1
save v(port) v(xfe.rf_gate) i(vprobe)
op
ac lin 1 915meg 915meg

* With 1 V of EMF behind 50 ohm, the reflection is 2 v(port) - 1.
let s11_db = db(2 * v(port) - 1)
let gate_y = i(vprobe) / v(xfe.rf_gate)
let cin_ff = imag(gate_y) / (2 * pi * 915e6) * 1e15
print s11_db cin_ff

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
