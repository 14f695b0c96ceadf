from sheet import NMOS, PMOS, Sheet

sheet = Sheet("comparator")
sheet.ports(("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss"))

# CLOCK BUFFER
sheet.mos("MCN1", NMOS, "clk1", "clk", "vss", "vss", 0.42, 0.5, "long L limits crowbar on 5 ns edge")
sheet.mos("MCP1", PMOS, "clk1", "clk", "vdd", "vdd", 0.42, 0.5, "long L limits crowbar on 5 ns edge")
sheet.mos("MCN2", NMOS, "clk2", "clk1", "vss", "vss", 0.42, 0.15, "minimum size, sharpens edge")
sheet.mos("MCP2", PMOS, "clk2", "clk1", "vdd", "vdd", 0.42, 0.15, "minimum size, sharpens edge")
sheet.mos("MCN3", NMOS, "clkb", "clk2", "vss", "vss", 0.42, 0.15, "drives tail and reset gates")
sheet.mos("MCP3", PMOS, "clkb", "clk2", "vdd", "vdd", 0.84, 0.15, "drives tail and reset gates")

# STRONGARM
sheet.mos("MT", PMOS, "tail", "clkb", "vdd", "vdd", 0.42, 0.15, "small tail, speed is ample")
sheet.mos("M1", PMOS, "x_inp", "inp", "tail", "vdd", 0.5, 0.3, "PMOS pair for 0.35 V inputs")
sheet.mos("M2", PMOS, "x_inn", "inn", "tail", "vdd", 0.5, 0.3, "small gate area limits kickback")
sheet.mos("M3", PMOS, "sa_n", "sa_p", "x_inp", "vdd", 0.42, 0.15, "latch pmos, minimum size")
sheet.mos("M4", PMOS, "sa_p", "sa_n", "x_inn", "vdd", 0.42, 0.15, "latch pmos, minimum size")
sheet.mos("M5", NMOS, "sa_n", "sa_p", "vss", "vss", 0.42, 0.15, "latch nmos, minimum size")
sheet.mos("M6", NMOS, "sa_p", "sa_n", "vss", "vss", 0.42, 0.15, "latch nmos, minimum size")
sheet.mos("MR1", NMOS, "x_inp", "clkb", "vss", "vss", 0.42, 0.15, "reset clears memory of last decision")
sheet.mos("MR2", NMOS, "x_inn", "clkb", "vss", "vss", 0.42, 0.15, "reset clears memory of last decision")
sheet.mos("MR3", NMOS, "sa_n", "clkb", "vss", "vss", 0.42, 0.15, "reset, minimum size")
sheet.mos("MR4", NMOS, "sa_p", "clkb", "vss", "vss", 0.42, 0.15, "reset, minimum size")

# SET-RESET LATCH
sheet.mos("MIN1", NMOS, "set_n", "sa_p", "vss", "vss", 0.42, 0.15, "equal load on both latch sides")
sheet.mos("MIP1", PMOS, "set_n", "sa_p", "vdd", "vdd", 0.42, 0.15, "equal load on both latch sides")
sheet.mos("MIN2", NMOS, "reset_n", "sa_n", "vss", "vss", 0.42, 0.15, "equal load on both latch sides")
sheet.mos("MIP2", PMOS, "reset_n", "sa_n", "vdd", "vdd", 0.42, 0.15, "equal load on both latch sides")
sheet.mos("MNA1", NMOS, "q", "set_n", "mid_q", "vss", 0.42, 0.15, "NAND, minimum size")
sheet.mos("MNB1", NMOS, "mid_q", "qb", "vss", "vss", 0.42, 0.15, "NAND, minimum size")
sheet.mos("MPA1", PMOS, "q", "set_n", "vdd", "vdd", 0.42, 0.15, "NAND, minimum size")
sheet.mos("MPB1", PMOS, "q", "qb", "vdd", "vdd", 0.42, 0.15, "NAND, minimum size")
sheet.mos("MNA2", NMOS, "qb", "reset_n", "mid_qb", "vss", 0.42, 0.15, "NAND, minimum size")
sheet.mos("MNB2", NMOS, "mid_qb", "q", "vss", "vss", 0.42, 0.15, "NAND, minimum size")
sheet.mos("MPA2", PMOS, "qb", "reset_n", "vdd", "vdd", 0.42, 0.15, "NAND, minimum size")
sheet.mos("MPB2", PMOS, "qb", "q", "vdd", "vdd", 0.42, 0.15, "NAND, minimum size")
sheet.mos("MON", NMOS, "out", "qb", "vss", "vss", 0.42, 0.15, "output buffer, minimum size")
sheet.mos("MOP", PMOS, "out", "qb", "vdd", "vdd", 0.84, 0.15, "output buffer, minimum size")

# WIRE LOADS
for net in ("clk1", "clk2"):
    sheet.wire_load(net, "1f")
sheet.wire_load("clkb", "2f")
for net in ("tail", "x_inp", "x_inn", "sa_p", "sa_n", "set_n", "reset_n", "q", "qb", "mid_q", "mid_qb"):
    sheet.wire_load(net, "1f")

sheet.write()
