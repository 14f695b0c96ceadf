from sheet import NMOS, PMOS, Sheet

UNIT_W, UNIT_L = 1, 4  # 2 nA unit device

sheet = Sheet("trim_dac")
sheet.ports(("ipin", "trim4"), ("ipin", "trim3"), ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0"),
            ("iopin", "ibias"), ("iopin", "ref"), ("iopin", "ref_in"), ("iopin", "vdd"), ("iopin", "vss"))

# BIAS
sheet.mos("MPD", PMOS, "ibias", "ibias", "vdd", "vdd", UNIT_W, UNIT_L, "diode of the 2 nA unit")
sheet.mos("MPF", PMOS, "nbias", "ibias", "vdd", "vdd", UNIT_W, UNIT_L, "unit copy feeds the sink diode")
sheet.mos("MND", NMOS, "nbias", "nbias", "vss", "vss", UNIT_W, UNIT_L, "sink diode, same area as unit")

# BINARY SOURCES AND STEERING
for bit in range(5):
    for unit in range(2 ** bit):
        sheet.mos(f"MPU{bit}_{unit}", PMOS, f"src{bit}", "ibias", "vdd", "vdd", UNIT_W, UNIT_L,
                  "unit source, repeated for matching")
    sheet.mos(f"MSI{bit}", NMOS, "ref_in", f"t{bit}", f"src{bit}", "vss", 0.42, 0.15, "NMOS switch, 1.3 V overdrive at 0.45 V")
    sheet.mos(f"MSR{bit}", NMOS, "ref", f"tb{bit}", f"src{bit}", "vss", 0.42, 0.15, "keeps the current into ref constant")

# FIXED SINK
for unit in range(10):
    sheet.mos(f"MNS{unit}", NMOS, "ref_in", "nbias", "vss", "vss", UNIT_W, UNIT_L, "sink unit, repeated for matching")

# INPUT BUFFERS
for bit in range(5):
    sheet.mos(f"MBN{bit}", NMOS, f"tb{bit}", f"trim{bit}", "vss", "vss", 0.42, 0.15, "minimum size, static logic")
    sheet.mos(f"MBP{bit}", PMOS, f"tb{bit}", f"trim{bit}", "vdd", "vdd", 0.42, 0.15, "minimum size, static logic")
    sheet.mos(f"MCN{bit}", NMOS, f"t{bit}", f"tb{bit}", "vss", "vss", 0.42, 0.15, "minimum size, static logic")
    sheet.mos(f"MCP{bit}", PMOS, f"t{bit}", f"tb{bit}", "vdd", "vdd", 0.42, 0.15, "minimum size, static logic")

# STEP RESISTOR AND KICKBACK LOAD
sheet.res("RT", "res_xhigh_po", "ref", "ref_in", "vss", 0.35, 406, "about 3 Mohm, 6 mV per unit")
sheet.mim("CK", "ref_in", "vss", 4, 4, "matches amp_out load against kickback")

# WIRE LOADS
sheet.wire_load("nbias", "2f")
for bit in range(5):
    sheet.wire_load(f"src{bit}", f"{min(1 + bit, 5)}f")
    sheet.wire_load(f"t{bit}", "1f")
    sheet.wire_load(f"tb{bit}", "1f")

sheet.write()
