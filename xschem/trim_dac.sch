v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=trim4}
C {devices/ipin.sym} 200 -400 0 0 {name=p2 lab=trim3}
C {devices/ipin.sym} 400 -400 0 0 {name=p3 lab=trim2}
C {devices/ipin.sym} 600 -400 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} 800 -400 0 0 {name=p5 lab=trim0}
C {devices/iopin.sym} 1000 -400 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 1200 -400 0 0 {name=p7 lab=ref}
C {devices/iopin.sym} 1400 -400 0 0 {name=p8 lab=ref_in}
C {devices/iopin.sym} 1600 -400 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 1800 -400 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode of the 2 nA unit} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPF L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {unit copy feeds the sink diode} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MND L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {sink diode, same area as unit} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPU0_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=src0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {unit source, repeated for matching} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSI0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ref_in}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=t0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=src0}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {NMOS switch, 1.3 V overdrive at 0.45 V} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSR0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=ref}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=tb0}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=src0}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {keeps the current into ref constant} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPU1_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=src1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {unit source, repeated for matching} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPU1_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 lab=src1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {unit source, repeated for matching} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=ref_in}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=t1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=src1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {NMOS switch, 1.3 V overdrive at 0.45 V} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=l37 lab=ref}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=tb1}
C {devices/lab_pin.sym} 320 330 0 0 {name=l39 lab=src1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l40 lab=vss}
T {keeps the current into ref constant} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPU2_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 330 0 0 {name=l41 lab=src2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 620 270 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
T {unit source, repeated for matching} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPU2_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 330 0 0 {name=l45 lab=src2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 920 270 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 920 300 0 0 {name=l48 lab=vdd}
T {unit source, repeated for matching} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPU2_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l49 lab=src2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l52 lab=vdd}
T {unit source, repeated for matching} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPU2_3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l53 lab=src2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l54 lab=ibias}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
T {unit source, repeated for matching} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MSI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l57 lab=ref_in}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l58 lab=t2}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l59 lab=src2}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l60 lab=vss}
T {NMOS switch, 1.3 V overdrive at 0.45 V} 1840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MSR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l61 lab=ref}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l62 lab=tb2}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l63 lab=src2}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l64 lab=vss}
T {keeps the current into ref constant} 2140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPU3_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l65 lab=src3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=ibias}
C {devices/lab_pin.sym} 20 570 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
T {unit source, repeated for matching} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPU3_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 630 0 0 {name=l69 lab=src3}
C {devices/lab_pin.sym} 280 600 0 0 {name=l70 lab=ibias}
C {devices/lab_pin.sym} 320 570 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l72 lab=vdd}
T {unit source, repeated for matching} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPU3_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 0 {name=l73 lab=src3}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 620 570 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l76 lab=vdd}
T {unit source, repeated for matching} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPU3_3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 630 0 0 {name=l77 lab=src3}
C {devices/lab_pin.sym} 880 600 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 920 570 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l80 lab=vdd}
T {unit source, repeated for matching} 940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPU3_4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l81 lab=src3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l82 lab=ibias}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {unit source, repeated for matching} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPU3_5 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l85 lab=src3}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l86 lab=ibias}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l88 lab=vdd}
T {unit source, repeated for matching} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPU3_6 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l89 lab=src3}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l90 lab=ibias}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l92 lab=vdd}
T {unit source, repeated for matching} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPU3_7 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l93 lab=src3}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 lab=ibias}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l96 lab=vdd}
T {unit source, repeated for matching} 2140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l97 lab=ref_in}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=t3}
C {devices/lab_pin.sym} 20 930 0 0 {name=l99 lab=src3}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {NMOS switch, 1.3 V overdrive at 0.45 V} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MSR3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 870 0 0 {name=l101 lab=ref}
C {devices/lab_pin.sym} 280 900 0 0 {name=l102 lab=tb3}
C {devices/lab_pin.sym} 320 930 0 0 {name=l103 lab=src3}
C {devices/lab_pin.sym} 320 900 0 0 {name=l104 lab=vss}
T {keeps the current into ref constant} 340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPU4_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 930 0 0 {name=l105 lab=src4}
C {devices/lab_pin.sym} 580 900 0 0 {name=l106 lab=ibias}
C {devices/lab_pin.sym} 620 870 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 620 900 0 0 {name=l108 lab=vdd}
T {unit source, repeated for matching} 640 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPU4_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 930 0 0 {name=l109 lab=src4}
C {devices/lab_pin.sym} 880 900 0 0 {name=l110 lab=ibias}
C {devices/lab_pin.sym} 920 870 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 920 900 0 0 {name=l112 lab=vdd}
T {unit source, repeated for matching} 940 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPU4_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l113 lab=src4}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l114 lab=ibias}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l116 lab=vdd}
T {unit source, repeated for matching} 1240 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MPU4_3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l117 lab=src4}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l118 lab=ibias}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l120 lab=vdd}
T {unit source, repeated for matching} 1540 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MPU4_4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l121 lab=src4}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l122 lab=ibias}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l124 lab=vdd}
T {unit source, repeated for matching} 1840 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MPU4_5 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l125 lab=src4}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l126 lab=ibias}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l128 lab=vdd}
T {unit source, repeated for matching} 2140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPU4_6 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l129 lab=src4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=ibias}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 lab=vdd}
T {unit source, repeated for matching} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPU4_7 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l133 lab=src4}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l134 lab=ibias}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l136 lab=vdd}
T {unit source, repeated for matching} 340 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPU4_8 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l137 lab=src4}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l138 lab=ibias}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l140 lab=vdd}
T {unit source, repeated for matching} 640 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPU4_9 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l141 lab=src4}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l142 lab=ibias}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l144 lab=vdd}
T {unit source, repeated for matching} 940 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPU4_10 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l145 lab=src4}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l146 lab=ibias}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l148 lab=vdd}
T {unit source, repeated for matching} 1240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MPU4_11 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l149 lab=src4}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l150 lab=ibias}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l152 lab=vdd}
T {unit source, repeated for matching} 1540 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MPU4_12 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l153 lab=src4}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l154 lab=ibias}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l156 lab=vdd}
T {unit source, repeated for matching} 1840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MPU4_13 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l157 lab=src4}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l158 lab=ibias}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l160 lab=vdd}
T {unit source, repeated for matching} 2140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPU4_14 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l161 lab=src4}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l162 lab=ibias}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l164 lab=vdd}
T {unit source, repeated for matching} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MPU4_15 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l165 lab=src4}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l166 lab=ibias}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l168 lab=vdd}
T {unit source, repeated for matching} 340 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MSI4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l169 lab=ref_in}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l170 lab=t4}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l171 lab=src4}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l172 lab=vss}
T {NMOS switch, 1.3 V overdrive at 0.45 V} 640 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MSR4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l173 lab=ref}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l174 lab=tb4}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l175 lab=src4}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l176 lab=vss}
T {keeps the current into ref constant} 940 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNS0 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l177 lab=ref_in}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l178 lab=nbias}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l180 lab=vss}
T {sink unit, repeated for matching} 1240 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNS1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l181 lab=ref_in}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l182 lab=nbias}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l184 lab=vss}
T {sink unit, repeated for matching} 1540 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MNS2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l185 lab=ref_in}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l186 lab=nbias}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l188 lab=vss}
T {sink unit, repeated for matching} 1840 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MNS3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l189 lab=ref_in}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l190 lab=nbias}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l192 lab=vss}
T {sink unit, repeated for matching} 2140 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNS4 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l193 lab=ref_in}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l194 lab=nbias}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l196 lab=vss}
T {sink unit, repeated for matching} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MNS5 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l197 lab=ref_in}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l198 lab=nbias}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l200 lab=vss}
T {sink unit, repeated for matching} 340 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MNS6 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l201 lab=ref_in}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l202 lab=nbias}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l204 lab=vss}
T {sink unit, repeated for matching} 640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MNS7 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l205 lab=ref_in}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l206 lab=nbias}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l208 lab=vss}
T {sink unit, repeated for matching} 940 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNS8 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l209 lab=ref_in}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l210 lab=nbias}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l212 lab=vss}
T {sink unit, repeated for matching} 1240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MNS9 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l213 lab=ref_in}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l214 lab=nbias}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l216 lab=vss}
T {sink unit, repeated for matching} 1540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l217 lab=tb0}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l218 lab=trim0}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l220 lab=vss}
T {minimum size, static logic} 1840 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=MBP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l221 lab=tb0}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l222 lab=trim0}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l224 lab=vdd}
T {minimum size, static logic} 2140 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MCN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l225 lab=t0}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l226 lab=tb0}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l228 lab=vss}
T {minimum size, static logic} 40 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=MCP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l229 lab=t0}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l230 lab=tb0}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l232 lab=vdd}
T {minimum size, static logic} 340 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l233 lab=tb1}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l234 lab=trim1}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l236 lab=vss}
T {minimum size, static logic} 640 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2100 0 0 {name=MBP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l237 lab=tb1}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l238 lab=trim1}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l240 lab=vdd}
T {minimum size, static logic} 940 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MCN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l241 lab=t1}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l242 lab=tb1}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l244 lab=vss}
T {minimum size, static logic} 1240 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2100 0 0 {name=MCP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l245 lab=t1}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l246 lab=tb1}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l248 lab=vdd}
T {minimum size, static logic} 1540 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l249 lab=tb2}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l250 lab=trim2}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l252 lab=vss}
T {minimum size, static logic} 1840 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2100 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2130 0 0 {name=l253 lab=tb2}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l254 lab=trim2}
C {devices/lab_pin.sym} 2120 2070 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 2120 2100 0 0 {name=l256 lab=vdd}
T {minimum size, static logic} 2140 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MCN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l257 lab=t2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l258 lab=tb2}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l260 lab=vss}
T {minimum size, static logic} 40 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2400 0 0 {name=MCP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l261 lab=t2}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l262 lab=tb2}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l264 lab=vdd}
T {minimum size, static logic} 340 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MBN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l265 lab=tb3}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l266 lab=trim3}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l268 lab=vss}
T {minimum size, static logic} 640 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2400 0 0 {name=MBP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l269 lab=tb3}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l270 lab=trim3}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l272 lab=vdd}
T {minimum size, static logic} 940 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MCN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l273 lab=t3}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l274 lab=tb3}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l276 lab=vss}
T {minimum size, static logic} 1240 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=MCP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=l277 lab=t3}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l278 lab=tb3}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l280 lab=vdd}
T {minimum size, static logic} 1540 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MBN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l281 lab=tb4}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l282 lab=trim4}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l284 lab=vss}
T {minimum size, static logic} 1840 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=MBP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2430 0 0 {name=l285 lab=tb4}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l286 lab=trim4}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 2120 2400 0 0 {name=l288 lab=vdd}
T {minimum size, static logic} 2140 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MCN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l289 lab=t4}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l290 lab=tb4}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l292 lab=vss}
T {minimum size, static logic} 40 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2700 0 0 {name=MCP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2730 0 0 {name=l293 lab=t4}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l294 lab=tb4}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 320 2700 0 0 {name=l296 lab=vdd}
T {minimum size, static logic} 340 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2700 0 0 {name=RT W=0.35 L=406 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l297 lab=ref}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l298 lab=ref_in}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l299 lab=vss}
T {about 3 Mohm, 6 mV per unit} 640 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2700 0 0 {name=CK model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2670 0 0 {name=l300 lab=ref_in}
C {devices/lab_pin.sym} 900 2730 0 0 {name=l301 lab=vss}
T {matches amp_out load against kickback} 940 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2700 0 0 {name=Cw_nbias m=1 value=2f}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l302 lab=nbias}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l303 lab=vss}
T {wire load estimate} 1240 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2700 0 0 {name=Cw_src0 m=1 value=1f}
C {devices/lab_pin.sym} 1500 2670 0 0 {name=l304 lab=src0}
C {devices/lab_pin.sym} 1500 2730 0 0 {name=l305 lab=vss}
T {wire load estimate} 1540 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2700 0 0 {name=Cw_t0 m=1 value=1f}
C {devices/lab_pin.sym} 1800 2670 0 0 {name=l306 lab=t0}
C {devices/lab_pin.sym} 1800 2730 0 0 {name=l307 lab=vss}
T {wire load estimate} 1840 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2700 0 0 {name=Cw_tb0 m=1 value=1f}
C {devices/lab_pin.sym} 2100 2670 0 0 {name=l308 lab=tb0}
C {devices/lab_pin.sym} 2100 2730 0 0 {name=l309 lab=vss}
T {wire load estimate} 2140 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3000 0 0 {name=Cw_src1 m=1 value=2f}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l310 lab=src1}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l311 lab=vss}
T {wire load estimate} 40 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3000 0 0 {name=Cw_t1 m=1 value=1f}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l312 lab=t1}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l313 lab=vss}
T {wire load estimate} 340 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3000 0 0 {name=Cw_tb1 m=1 value=1f}
C {devices/lab_pin.sym} 600 2970 0 0 {name=l314 lab=tb1}
C {devices/lab_pin.sym} 600 3030 0 0 {name=l315 lab=vss}
T {wire load estimate} 640 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3000 0 0 {name=Cw_src2 m=1 value=3f}
C {devices/lab_pin.sym} 900 2970 0 0 {name=l316 lab=src2}
C {devices/lab_pin.sym} 900 3030 0 0 {name=l317 lab=vss}
T {wire load estimate} 940 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3000 0 0 {name=Cw_t2 m=1 value=1f}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l318 lab=t2}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l319 lab=vss}
T {wire load estimate} 1240 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 3000 0 0 {name=Cw_tb2 m=1 value=1f}
C {devices/lab_pin.sym} 1500 2970 0 0 {name=l320 lab=tb2}
C {devices/lab_pin.sym} 1500 3030 0 0 {name=l321 lab=vss}
T {wire load estimate} 1540 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3000 0 0 {name=Cw_src3 m=1 value=4f}
C {devices/lab_pin.sym} 1800 2970 0 0 {name=l322 lab=src3}
C {devices/lab_pin.sym} 1800 3030 0 0 {name=l323 lab=vss}
T {wire load estimate} 1840 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 3000 0 0 {name=Cw_t3 m=1 value=1f}
C {devices/lab_pin.sym} 2100 2970 0 0 {name=l324 lab=t3}
C {devices/lab_pin.sym} 2100 3030 0 0 {name=l325 lab=vss}
T {wire load estimate} 2140 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3300 0 0 {name=Cw_tb3 m=1 value=1f}
C {devices/lab_pin.sym} 0 3270 0 0 {name=l326 lab=tb3}
C {devices/lab_pin.sym} 0 3330 0 0 {name=l327 lab=vss}
T {wire load estimate} 40 3290 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3300 0 0 {name=Cw_src4 m=1 value=5f}
C {devices/lab_pin.sym} 300 3270 0 0 {name=l328 lab=src4}
C {devices/lab_pin.sym} 300 3330 0 0 {name=l329 lab=vss}
T {wire load estimate} 340 3290 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3300 0 0 {name=Cw_t4 m=1 value=1f}
C {devices/lab_pin.sym} 600 3270 0 0 {name=l330 lab=t4}
C {devices/lab_pin.sym} 600 3330 0 0 {name=l331 lab=vss}
T {wire load estimate} 640 3290 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3300 0 0 {name=Cw_tb4 m=1 value=1f}
C {devices/lab_pin.sym} 900 3270 0 0 {name=l332 lab=tb4}
C {devices/lab_pin.sym} 900 3330 0 0 {name=l333 lab=vss}
T {wire load estimate} 940 3290 0 0 0.2 0.2 {}
