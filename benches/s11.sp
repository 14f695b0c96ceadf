* tidewake s11: input match at 915 MHz and detector input capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/detector.spice
.include build/xschem/amplifier.spice
.include build/xschem/comparator.spice
.include build/xschem/trim_dac.spice
.include build/xschem/bias_mirrors.spice
.include tcl/receiver.spice
.include benches/rf_match.inc
.param vdd=1.8

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 20n

* CLOCK LOW, NOMINAL TRIM CODE 21
vclk clk_drive 0 0
rclk clk_drive clk 1k
vtrim4 trim4_drive 0 {vdd}
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 {vdd}
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 {vdd}
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* 50 OHM PORT AND MATCH
vport src 0 dc 0 ac 1
rport src port 50
xmatch port rf_match_out rf_bias rf_match
vprobe rf_match_out rf_in dc 0

xrx rf_in rf_bias iref clk trim4 trim3 trim2 trim1 trim0 data vdd vss receiver
vss vss 0 0

.control
set num_threads=1
save v(port) v(xrx.xfe.rf_gate) i(vprobe)
op
ac lin 1 915meg 915meg

* With 1 V of EMF behind 50 ohm, the reflection is 2 v(port) - 1.
let s11_db = db(2 * v(port) - 1)

* Every amp entering rf_in passes Rg into rf_gate.
let gate_y = i(vprobe) / v(xrx.xfe.rf_gate)
let cin_ff = imag(gate_y) / (2 * pi * 915e6) * 1e15
print s11_db cin_ff

* BAND
* 902 to 928 MHz, written to the run folder for the datasheet's plot.
ac lin 27 902meg 928meg
let s11_band_db = db(2 * v(port) - 1)
meas ac s11_band_max_db max s11_band_db
wrdata s11_band.txt s11_band_db

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
