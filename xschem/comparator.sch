v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 200 -400 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 400 -400 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 600 -400 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 800 -400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 1000 -400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=clk1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {long L limits crowbar on 5 ns edge} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MCP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=clk1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {long L limits crowbar on 5 ns edge} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=clk2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=clk1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {minimum size, sharpens edge} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=clk2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=clk1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {minimum size, sharpens edge} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=clkb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=clk2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {drives tail and reset gates} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MCP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=clkb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=clk2}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {drives tail and reset gates} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MT L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {small tail, speed is ample} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M1 L=0.3 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 lab=x_inp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {PMOS pair for 0.35 V inputs} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M2 L=0.3 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 lab=x_inn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=inn}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {small gate area limits kickback} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 330 0 0 {name=l37 lab=sa_n}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=sa_p}
C {devices/lab_pin.sym} 320 270 0 0 {name=l39 lab=x_inp}
C {devices/lab_pin.sym} 320 300 0 0 {name=l40 lab=vdd}
T {latch pmos, minimum size} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 330 0 0 {name=l41 lab=sa_p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=sa_n}
C {devices/lab_pin.sym} 620 270 0 0 {name=l43 lab=x_inn}
C {devices/lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
T {latch pmos, minimum size} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 0 {name=l45 lab=sa_n}
C {devices/lab_pin.sym} 880 300 0 0 {name=l46 lab=sa_p}
C {devices/lab_pin.sym} 920 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
T {latch nmos, minimum size} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l49 lab=sa_p}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=sa_n}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
T {latch nmos, minimum size} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l53 lab=x_inp}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l54 lab=clkb}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
T {reset clears memory of last decision} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l57 lab=x_inn}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l58 lab=clkb}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l60 lab=vss}
T {reset clears memory of last decision} 1840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l61 lab=sa_n}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l62 lab=clkb}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l64 lab=vss}
T {reset, minimum size} 2140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=sa_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=clkb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {reset, minimum size} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=l69 lab=set_n}
C {devices/lab_pin.sym} 280 600 0 0 {name=l70 lab=sa_p}
C {devices/lab_pin.sym} 320 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
T {equal load on both latch sides} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 0 {name=l73 lab=set_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 lab=sa_p}
C {devices/lab_pin.sym} 620 570 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l76 lab=vdd}
T {equal load on both latch sides} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=l77 lab=reset_n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l78 lab=sa_n}
C {devices/lab_pin.sym} 920 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l80 lab=vss}
T {equal load on both latch sides} 940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l81 lab=reset_n}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l82 lab=sa_n}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {equal load on both latch sides} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l86 lab=set_n}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l87 lab=mid_q}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l88 lab=vss}
T {NAND, minimum size} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l89 lab=mid_q}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l92 lab=vss}
T {NAND, minimum size} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l93 lab=q}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 lab=set_n}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l96 lab=vdd}
T {NAND, minimum size} 2140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 20 870 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=vdd}
T {NAND, minimum size} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 870 0 0 {name=l101 lab=qb}
C {devices/lab_pin.sym} 280 900 0 0 {name=l102 lab=reset_n}
C {devices/lab_pin.sym} 320 930 0 0 {name=l103 lab=mid_qb}
C {devices/lab_pin.sym} 320 900 0 0 {name=l104 lab=vss}
T {NAND, minimum size} 340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 870 0 0 {name=l105 lab=mid_qb}
C {devices/lab_pin.sym} 580 900 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 620 930 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l108 lab=vss}
T {NAND, minimum size} 640 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 930 0 0 {name=l109 lab=qb}
C {devices/lab_pin.sym} 880 900 0 0 {name=l110 lab=reset_n}
C {devices/lab_pin.sym} 920 870 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 920 900 0 0 {name=l112 lab=vdd}
T {NAND, minimum size} 940 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l113 lab=qb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l114 lab=q}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l116 lab=vdd}
T {NAND, minimum size} 1240 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l117 lab=out}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l118 lab=qb}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l120 lab=vss}
T {output buffer, minimum size} 1540 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MOP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l121 lab=out}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l122 lab=qb}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l124 lab=vdd}
T {output buffer, minimum size} 1840 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 900 0 0 {name=Cw_clk1 m=1 value=1f}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l125 lab=clk1}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l126 lab=vss}
T {wire load estimate} 2140 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw_clk2 m=1 value=1f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l127 lab=clk2}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l128 lab=vss}
T {wire load estimate} 40 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1200 0 0 {name=Cw_clkb m=1 value=2f}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l129 lab=clkb}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l130 lab=vss}
T {wire load estimate} 340 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1200 0 0 {name=Cw_tail m=1 value=1f}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l131 lab=tail}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l132 lab=vss}
T {wire load estimate} 640 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1200 0 0 {name=Cw_x_inp m=1 value=1f}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l133 lab=x_inp}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l134 lab=vss}
T {wire load estimate} 940 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=Cw_x_inn m=1 value=1f}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l135 lab=x_inn}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l136 lab=vss}
T {wire load estimate} 1240 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1200 0 0 {name=Cw_sa_p m=1 value=1f}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l137 lab=sa_p}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l138 lab=vss}
T {wire load estimate} 1540 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1200 0 0 {name=Cw_sa_n m=1 value=1f}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l139 lab=sa_n}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l140 lab=vss}
T {wire load estimate} 1840 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1200 0 0 {name=Cw_set_n m=1 value=1f}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l141 lab=set_n}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l142 lab=vss}
T {wire load estimate} 2140 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1500 0 0 {name=Cw_reset_n m=1 value=1f}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l143 lab=reset_n}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l144 lab=vss}
T {wire load estimate} 40 1490 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1500 0 0 {name=Cw_q m=1 value=1f}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l145 lab=q}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l146 lab=vss}
T {wire load estimate} 340 1490 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1500 0 0 {name=Cw_qb m=1 value=1f}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l147 lab=qb}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l148 lab=vss}
T {wire load estimate} 640 1490 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1500 0 0 {name=Cw_mid_q m=1 value=1f}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l149 lab=mid_q}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l150 lab=vss}
T {wire load estimate} 940 1490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1500 0 0 {name=Cw_mid_qb m=1 value=1f}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l151 lab=mid_qb}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l152 lab=vss}
T {wire load estimate} 1240 1490 0 0 0.2 0.2 {}
