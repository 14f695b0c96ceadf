from sheet import NMOS, PMOS, PMOS_LVT, Sheet

UNITS = 4                          # stage current over diode current
INPUT_W, INPUT_L = 1, 2            # PMOS input and mirror unit
CASCODE_W, CASCODE_L = 4, 0.7      # PMOS self-cascode unit
PSEUDO_W, PSEUDO_L = 0.42, 2       # pseudo-resistor unit

sheet = Sheet("amplifier")
sheet.ports(("ipin", "amp_in"), ("opin", "amp_out"), ("opin", "ref"), ("ipin", "ibias_main"),
            ("ipin", "ibias_replica"), ("ipin", "ibias_feedback"), ("iopin", "vdd"), ("iopin", "vss"))

# BIAS DIODES
for tag, pin, mid in (("", "ibias_main", "xb"), ("R", "ibias_replica", "xbr")):
    sheet.mos(f"MPD{tag}1", PMOS_LVT, mid, pin, "vdd", "vdd", INPUT_W, INPUT_L, f"unit of the 1:{UNITS} PMOS mirror")
    sheet.mos(f"MPD{tag}2", PMOS_LVT, pin, pin, mid, "vdd", CASCODE_W, CASCODE_L, "wide top holds bottom VDS near 2.5 Ut")

# MAIN STAGE AND REPLICA
for tag, gate_p, cascode_p, out, gate_n, cascode_n, xp, zn in (
        ("", "gp", "ibias_main", "amp_out", "gn", "ref", "xp", "zn"),
        ("R", "ibias_replica", "ibias_replica", "ref", "ref", "ref", "xr", "zr")):
    for unit in range(1, UNITS + 1):
        sheet.mos(f"MP{tag}1{unit}", PMOS_LVT, xp, gate_p, "vdd", "vdd", INPUT_W, INPUT_L, "repeated unit, weak inversion")
        sheet.mos(f"MP{tag}2{unit}", PMOS_LVT, out, cascode_p, xp, "vdd", CASCODE_W, CASCODE_L,
                  "self-cascode raises output resistance")
    sheet.mos(f"MN{tag}2", NMOS, out, cascode_n, zn, "vss", 20, 1, "self-cascode, gate at the quiescent level")
    sheet.mos(f"MN{tag}1", NMOS, zn, gate_n, "vss", "vss", 2, 1, "weak inversion, sets output level")

# CAPACITORS
for unit in range(1, 21):
    sheet.mim(f"CIN{unit}", "gn", "amp_in", 2, 2, "unit of Cin, ratio 20 to Cf")
sheet.mim("CF", "gn", "amp_out", 2, 2, "unit feedback capacitor")
for unit in range(1, 9):
    sheet.mim(f"CC{unit}", "gp", "gn", 2, 2, "couples signal to PMOS gate")

# PSEUDO-RESISTOR CONTROL
sheet.mos("MQF", PMOS, "ibias_feedback", "ibias_feedback", "vdd", "vdd", 1, 4, "takes the picoampere current")
sheet.mos("MQS", PMOS, "vctln", "ibias_feedback", "vdd", "vdd", 1, 4, "feeds the NMOS replica")
sheet.mos("MQT", PMOS, "nfb", "ibias_feedback", "vdd", "vdd", 1, 4, "feeds the NMOS mirror")
sheet.mos("MQM", NMOS, "nfb", "nfb", "vss", "vss", 1, 4, "NMOS mirror diode")
sheet.mos("MQK", NMOS, "vctlp", "nfb", "vss", "vss", 1, 4, "sinks the PMOS replica current")
sheet.mos("MQP", PMOS, "vctlp", "vctlp", "ibias_main", "vdd", PSEUDO_W, PSEUDO_L, "replica of gp element, source at pb")
for unit in range(1, 6):
    sheet.mos(f"MQN{unit}", NMOS, "vctln", "vctln", "ref", "vss", PSEUDO_W, PSEUDO_L, "replica of Rf element, source at ref")

# PSEUDO-RESISTORS
sheet.mos("MRF", NMOS, "gn", "vctln", "amp_out", "vss", PSEUDO_W, 2.1, "L centres the high-pass corner")
for unit in range(1, 7):
    sheet.mos(f"MRP{unit}", PMOS, "ibias_main", "vctlp", "gp", "vdd", PSEUDO_W, PSEUDO_L, "replica unit, sets the gp time constant")

# START-UP TIMER
# The timer holds every slow node near its operating point after power-up, then lets go.
sheet.mos("MST1", PMOS_LVT, "tm1", "ibias_main", "vdd", "vdd", 0.42, 20, "series unit, sets the timer current")
sheet.mos("MST2", PMOS_LVT, "por", "ibias_main", "tm1", "vdd", 0.42, 20, "series unit, sets the timer current")
for unit in range(1, 11):
    sheet.mim(f"CT{unit}", "por", "vss", 5, 5, "timer capacitor unit")
sheet.mos("MIP", PMOS, "start", "por", "vdd", "vdd", 1, 2, "strong pull-up sets a high threshold")
sheet.mos("MIN", NMOS, "start", "por", "vss", "vss", 0.42, 10, "weak inverter, small crowbar current")
sheet.mos("MIQ", PMOS, "startb", "start", "vdd", "vdd", 0.42, 2, "second inverter gives a clean edge")
sheet.mos("MIM", NMOS, "startb", "start", "vss", "vss", 0.42, 2, "second inverter gives a clean edge")
sheet.mos("MSF", NMOS, "amp_out", "start", "gn", "vss", 0.42, 1, "shorts gn to amp_out during start")
sheet.mos("MSW", PMOS_LVT, "gp", "startb", "ibias_main", "vdd", 0.42, 1, "shorts gp to pb during start")
sheet.mos("MSB", NMOS, "ibias_feedback", "start", "sb", "vss", 0.42, 1, "opens the pull-down after start")
sheet.mos("MSL", NMOS, "sb", "ref", "vss", "vss", 0.42, 8, "limits the pull-down to a few nA")

# WIRE LOADS
for net in ("gn", "gp"):
    sheet.wire_load(net, "2f")
for net in ("xp", "zn", "xb", "xbr", "xr", "zr", "vctln", "vctlp", "nfb", "por", "start", "startb", "sb", "tm1"):
    sheet.wire_load(net, "1f")

sheet.write()
