from sheet import NMOS, PMOS, Sheet

sheet = Sheet("detector")
sheet.ports(("ipin", "rf_gate"), ("iopin", "rf_bias"), ("iopin", "ibias"), ("opin", "det_out"),
            ("iopin", "vdd"), ("iopin", "vss"))

# RF DEVICES
sheet.rf_mos("M1", NMOS, "x", "rf_gate", "vss", "vss", "det", "input, 1.26 um^2 gate for low Cin")
sheet.rf_mos("M2", NMOS, "det_out", "vcas", "x", "vss", "det", "cascode holds M1 drain at replica")
sheet.rf_mos("MR", NMOS, "rf_bias", "rf_bias", "vss", "vss", "rep", "3 of 7 fingers, replica of M1")
sheet.rf_mos("MRC", NMOS, "vcas", "vcas", "rf_bias", "vss", "rep", "3 of 7 fingers, replica of M2")

# PMOS UNITS
for unit in range(1, 7):
    sheet.mos(f"MPB{unit}", PMOS, "ibias", "ibias", "vdd", "vdd", 4, 0.4, "unit, 6 carry the 75 nA sink")
for unit in range(1, 7):
    sheet.mos(f"MPR{unit}", PMOS, "vcas", "ibias", "vdd", "vdd", 4, 0.4, "unit, 6 feed 75 nA to replica")
for unit in range(1, 8):
    sheet.mos(f"MPS{unit}", PMOS, "det_out", "ibias", "vdd", "vdd", 4, 0.4, "unit, 7 source (1 - k) I")
for unit in range(1, 8):
    sheet.mos(f"MPD{unit}", PMOS, "det_out", "det_out", "vdd", "vdd", 4, 0.4, "unit, 7 diode k I, k 0.5")

# DECOUPLING
sheet.mim("C1", "rf_bias", "vss", 70, 70, "70 x 70 um, about 10 pF on rf_bias")

# WIRE LOADS
for net in ("x", "vcas", "rf_gate"):
    sheet.wire_load(net, "2f")

sheet.write()
