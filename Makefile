SHELL := /bin/bash
CELLS := detector amplifier comparator trim_dac bias_mirrors
BUILD := build
# The decode and threshold testbenches run two ngspice sessions each.
JOBS := $(shell echo $$(( ($$(nproc) + 1) / 2 )))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all schematics netlist receiver logic test check decode mismatch-decode clean

all: netlist logic

# SCHEMATICS
schematics:
	for cell in $(CELLS); do python3 -B xschem/generate/$$cell.py || exit 1; done

# NETLISTS
netlist: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc tcl/rfmos.tcl tcl/rf_devices.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $< > $(BUILD)/xschem/$*.log 2>&1 || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { cat $(BUILD)/xschem/$*.log; echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

receiver: tcl/receiver.spice

tcl/receiver.spice: tcl/receiver.tcl tcl/rfmos.tcl tcl/rf_devices.tcl
	tclsh tcl/receiver.tcl > $@.tmp && mv $@.tmp $@

# LOGIC
logic: $(BUILD)/rtl/calibration.vvp

$(BUILD)/rtl/calibration.vvp: rtl/calibration.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# TESTS
test: netlist logic
	tclsh tests/rfmos.test
	tclsh tests/measure.test

# Committed generated files must equal what their generators write now.
check: test
	@tmp=$$(mktemp -d) && trap 'rm -rf $$tmp' EXIT && for cell in $(CELLS); do \
	  python3 -B xschem/generate/$$cell.py $$tmp && diff -u xschem/$$cell.sch $$tmp/$$cell.sch \
	  || { echo "xschem/$$cell.sch is not what xschem/generate/$$cell.py writes"; exit 1; }; done
	tclsh tcl/receiver.tcl | diff -u tcl/receiver.spice - || { echo "tcl/receiver.spice is not what tcl/receiver.tcl writes"; exit 1; }
	@tmp=$$(mktemp -d) && trap 'rm -rf $$tmp' EXIT && tclsh tcl/match.tcl $$tmp/rf_match.inc && diff -u benches/rf_match.inc $$tmp/rf_match.inc \
	  || { echo "benches/rf_match.inc is not what tcl/match.tcl writes"; exit 1; }
	signoff run -j $(JOBS) signoff/tidewake.toml

# MAIN JOB
decode: netlist logic
	signoff sim signoff/tidewake.toml decode --corner tt
	@cat $(BUILD)/signoff/tidewake.sim.decode/spec/decode/tt/command.log

# RECORDED SWEEPS
# Longer than CI allows; the results are kept in doc/records/.
mismatch-decode: netlist logic
	tclsh benches/mismatch_decode.tcl 20 $(JOBS)

clean:
	rm -rf $(BUILD)
