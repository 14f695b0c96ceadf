from sheet import NMOS, PMOS, Sheet

SPLIT = 10  # divider ratio, the feedback sink is the 2 nA unit over SPLIT^2

sheet = Sheet("bias_mirrors")
sheet.ports(("ipin", "iref"), ("opin", "ibias_det"), ("opin", "ibias_main"), ("opin", "ibias_replica"),
            ("opin", "ibias_feedback"), ("opin", "ibias_dac"), ("iopin", "vdd"), ("iopin", "vss"))

# REFERENCE DIODES
for unit in range(1, 5):
    sheet.mos(f"MNI{unit}", NMOS, "nm", "nm", "vss", "vss", 2, 4, "unit of 5 nA, L 4 um for match")
sheet.mos("MNIC", NMOS, "iref", "iref", "nm", "vss", 8, 4, "cascode gate diode, 20 nA")

# 75 NA SINKS
for index, out in enumerate(("ibias_det", "ibias_main", "ibias_replica"), start=1):
    for unit in range(1, 16):
        sheet.mos(f"MN{index}U{unit}", NMOS, f"y{index}", "nm", "vss", "vss", 2, 4, "unit of 5 nA, 15 in parallel")
    sheet.mos(f"MN{index}C", NMOS, out, "iref", f"y{index}", "vss", 30, 4, "cascode at input density")

# 2 NA SINKS
for out, tag in (("ibias_dac", "4"), ("pa", "5")):
    for chain in range(2):
        nodes = [f"y{tag}"] + [f"s{tag}{chain}{k}" for k in range(1, 6)] + ["vss"]
        for unit in range(6):
            sheet.mos(f"MN{tag}S{chain}{unit + 1}", NMOS, nodes[unit], "nm", nodes[unit + 1], "vss", 2, 4,
                      "series unit, 2 chains of 6 give 2 nA")
    sheet.mos(f"MN{tag}C", NMOS, out, "iref", f"y{tag}", "vss", 0.8, 4, "cascode at input density")

# PICOAMPERE DIVIDER
sheet.mos("MPA", PMOS, "pa", "pa", "vdd", "vdd", 2, 2, "2 nA diode, turns the current round")
sheet.mos("MPC", PMOS, "nd", "pa", "vdd", "vdd", 2, 2, "sources 2 nA into the bank")
for unit in range(1, SPLIT + 1):
    sheet.mos(f"MND{unit}", NMOS, "nd", "nd", "vss", "vss", 1, 4, "parallel unit of the divider")
chain = ["ibias_feedback"] + [f"fc{k}" for k in range(1, SPLIT)] + ["vss"]
for unit in range(SPLIT):
    sheet.mos(f"MNE{unit + 1}", NMOS, chain[unit], "nd", chain[unit + 1], "vss", 1, 4,
              "series unit, long stack needs no cascode")

# WIRE LOADS
for net in ("nm", "pa", "nd"):
    sheet.wire_load(net, "2f")
for net in [f"y{k}" for k in range(1, 6)] + [f"fc{k}" for k in range(1, SPLIT)]:
    sheet.wire_load(net, "1f")
for tag in "45":
    for chain in range(2):
        for k in range(1, 6):
            sheet.wire_load(f"s{tag}{chain}{k}", "1f")

sheet.write()
