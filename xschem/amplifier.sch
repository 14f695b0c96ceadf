v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=amp_in}
C {devices/opin.sym} -400 -760 0 0 {name=p2 lab=amp_out}
C {devices/opin.sym} -400 -720 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=ibias_main}
C {devices/ipin.sym} -400 -640 0 0 {name=p5 lab=ibias_replica}
C {devices/ipin.sym} -400 -600 0 0 {name=p6 lab=ibias_feedback}
C {devices/iopin.sym} -400 -560 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -520 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPD1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=xb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias_main}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {unit of the 1:4 PMOS mirror} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MPD2 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 30 0 0 {name=l5 lab=ibias_main}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=ibias_main}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 lab=xb}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vdd}
T {wide top holds bottom VDS near 2.5 Ut} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPDR1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l9 lab=xbr}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=ibias_replica}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=vdd}
T {unit of the 1:4 PMOS mirror} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MPDR2 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l13 lab=ibias_replica}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=ibias_replica}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l15 lab=xbr}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=vdd}
T {wide top holds bottom VDS near 2.5 Ut} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MP11 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l17 lab=xp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l18 lab=gp}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l20 lab=vdd}
T {repeated unit, weak inversion} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=MP21 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l21 lab=amp_out}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l22 lab=ibias_main}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l23 lab=xp}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l24 lab=vdd}
T {self-cascode raises output resistance} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MP12 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l25 lab=xp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=gp}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
T {repeated unit, weak inversion} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MP22 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 430 0 0 {name=l29 lab=amp_out}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 lab=ibias_main}
C {devices/lab_pin.sym} 720 370 0 0 {name=l31 lab=xp}
C {devices/lab_pin.sym} 720 400 0 0 {name=l32 lab=vdd}
T {self-cascode raises output resistance} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MP13 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l33 lab=xp}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l34 lab=gp}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l36 lab=vdd}
T {repeated unit, weak inversion} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 400 0 0 {name=MP23 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l37 lab=amp_out}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l38 lab=ibias_main}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l39 lab=xp}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l40 lab=vdd}
T {self-cascode raises output resistance} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 400 0 0 {name=MP14 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l41 lab=xp}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l42 lab=gp}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l44 lab=vdd}
T {repeated unit, weak inversion} 2860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 400 0 0 {name=MP24 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 430 0 0 {name=l45 lab=amp_out}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l46 lab=ibias_main}
C {devices/lab_pin.sym} 3520 370 0 0 {name=l47 lab=xp}
C {devices/lab_pin.sym} 3520 400 0 0 {name=l48 lab=vdd}
T {self-cascode raises output resistance} 3560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN2 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l49 lab=amp_out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=ref}
C {devices/lab_pin.sym} 20 830 0 0 {name=l51 lab=zn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 lab=vss}
T {self-cascode, gate at the quiescent level} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 770 0 0 {name=l53 lab=zn}
C {devices/lab_pin.sym} 680 800 0 0 {name=l54 lab=gn}
C {devices/lab_pin.sym} 720 830 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 800 0 0 {name=l56 lab=vss}
T {weak inversion, sets output level} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MPR11 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l57 lab=xr}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 lab=ibias_replica}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l60 lab=vdd}
T {repeated unit, weak inversion} 1460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=MPR21 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l61 lab=ref}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l62 lab=ibias_replica}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l63 lab=xr}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l64 lab=vdd}
T {self-cascode raises output resistance} 2160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 800 0 0 {name=MPR12 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l65 lab=xr}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l66 lab=ibias_replica}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l68 lab=vdd}
T {repeated unit, weak inversion} 2860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 800 0 0 {name=MPR22 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 830 0 0 {name=l69 lab=ref}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l70 lab=ibias_replica}
C {devices/lab_pin.sym} 3520 770 0 0 {name=l71 lab=xr}
C {devices/lab_pin.sym} 3520 800 0 0 {name=l72 lab=vdd}
T {self-cascode raises output resistance} 3560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MPR13 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l73 lab=xr}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 lab=ibias_replica}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l76 lab=vdd}
T {repeated unit, weak inversion} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MPR23 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l77 lab=ref}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l78 lab=ibias_replica}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l79 lab=xr}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l80 lab=vdd}
T {self-cascode raises output resistance} 760 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MPR14 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l81 lab=xr}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l82 lab=ibias_replica}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l84 lab=vdd}
T {repeated unit, weak inversion} 1460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=MPR24 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l85 lab=ref}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l86 lab=ibias_replica}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l87 lab=xr}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l88 lab=vdd}
T {self-cascode raises output resistance} 2160 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MNR2 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l89 lab=ref}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l90 lab=ref}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l91 lab=zr}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l92 lab=vss}
T {self-cascode, gate at the quiescent level} 2860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1200 0 0 {name=MNR1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 1170 0 0 {name=l93 lab=zr}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l94 lab=ref}
C {devices/lab_pin.sym} 3520 1230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3520 1200 0 0 {name=l96 lab=vss}
T {weak inversion, sets output level} 3560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CIN1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l97 lab=gn}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l98 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1600 0 0 {name=CIN2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l99 lab=gn}
C {devices/lab_pin.sym} 700 1630 0 0 {name=l100 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 760 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CIN3 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l101 lab=gn}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l102 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 1460 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1600 0 0 {name=CIN4 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l103 lab=gn}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l104 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 2160 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1600 0 0 {name=CIN5 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1570 0 0 {name=l105 lab=gn}
C {devices/lab_pin.sym} 2800 1630 0 0 {name=l106 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 2860 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 1600 0 0 {name=CIN6 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1570 0 0 {name=l107 lab=gn}
C {devices/lab_pin.sym} 3500 1630 0 0 {name=l108 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 3560 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CIN7 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l109 lab=gn}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l110 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2000 0 0 {name=CIN8 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1970 0 0 {name=l111 lab=gn}
C {devices/lab_pin.sym} 700 2030 0 0 {name=l112 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 760 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2000 0 0 {name=CIN9 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l113 lab=gn}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l114 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 1460 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2000 0 0 {name=CIN10 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1970 0 0 {name=l115 lab=gn}
C {devices/lab_pin.sym} 2100 2030 0 0 {name=l116 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 2160 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2000 0 0 {name=CIN11 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1970 0 0 {name=l117 lab=gn}
C {devices/lab_pin.sym} 2800 2030 0 0 {name=l118 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 2860 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2000 0 0 {name=CIN12 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1970 0 0 {name=l119 lab=gn}
C {devices/lab_pin.sym} 3500 2030 0 0 {name=l120 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 3560 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CIN13 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l121 lab=gn}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l122 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2400 0 0 {name=CIN14 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l123 lab=gn}
C {devices/lab_pin.sym} 700 2430 0 0 {name=l124 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 760 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2400 0 0 {name=CIN15 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l125 lab=gn}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l126 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 1460 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2400 0 0 {name=CIN16 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l127 lab=gn}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l128 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 2160 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2400 0 0 {name=CIN17 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2370 0 0 {name=l129 lab=gn}
C {devices/lab_pin.sym} 2800 2430 0 0 {name=l130 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 2860 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2400 0 0 {name=CIN18 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 2370 0 0 {name=l131 lab=gn}
C {devices/lab_pin.sym} 3500 2430 0 0 {name=l132 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 3560 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=CIN19 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l133 lab=gn}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l134 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2800 0 0 {name=CIN20 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2770 0 0 {name=l135 lab=gn}
C {devices/lab_pin.sym} 700 2830 0 0 {name=l136 lab=amp_in}
T {unit of Cin, ratio 20 to Cf} 760 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2800 0 0 {name=CF W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2770 0 0 {name=l137 lab=gn}
C {devices/lab_pin.sym} 1400 2830 0 0 {name=l138 lab=amp_out}
T {unit feedback capacitor} 1460 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2800 0 0 {name=CC1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2770 0 0 {name=l139 lab=gp}
C {devices/lab_pin.sym} 2100 2830 0 0 {name=l140 lab=gn}
T {couples signal to PMOS gate} 2160 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2800 0 0 {name=CC2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2770 0 0 {name=l141 lab=gp}
C {devices/lab_pin.sym} 2800 2830 0 0 {name=l142 lab=gn}
T {couples signal to PMOS gate} 2860 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2800 0 0 {name=CC3 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 2770 0 0 {name=l143 lab=gp}
C {devices/lab_pin.sym} 3500 2830 0 0 {name=l144 lab=gn}
T {couples signal to PMOS gate} 3560 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3200 0 0 {name=CC4 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l145 lab=gp}
C {devices/lab_pin.sym} 0 3230 0 0 {name=l146 lab=gn}
T {couples signal to PMOS gate} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3200 0 0 {name=CC5 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3170 0 0 {name=l147 lab=gp}
C {devices/lab_pin.sym} 700 3230 0 0 {name=l148 lab=gn}
T {couples signal to PMOS gate} 760 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3200 0 0 {name=CC6 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3170 0 0 {name=l149 lab=gp}
C {devices/lab_pin.sym} 1400 3230 0 0 {name=l150 lab=gn}
T {couples signal to PMOS gate} 1460 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3200 0 0 {name=CC7 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 3170 0 0 {name=l151 lab=gp}
C {devices/lab_pin.sym} 2100 3230 0 0 {name=l152 lab=gn}
T {couples signal to PMOS gate} 2160 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3200 0 0 {name=CC8 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 3170 0 0 {name=l153 lab=gp}
C {devices/lab_pin.sym} 2800 3230 0 0 {name=l154 lab=gn}
T {couples signal to PMOS gate} 2860 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 3200 0 0 {name=MQF L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 3230 0 0 {name=l155 lab=ibias_feedback}
C {devices/lab_pin.sym} 3480 3200 0 0 {name=l156 lab=ibias_feedback}
C {devices/lab_pin.sym} 3520 3170 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 3520 3200 0 0 {name=l158 lab=vdd}
T {takes the picoampere current} 3560 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MQS L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l159 lab=vctln}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l160 lab=ibias_feedback}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l162 lab=vdd}
T {feeds the NMOS replica} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3600 0 0 {name=MQT L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 3630 0 0 {name=l163 lab=nfb}
C {devices/lab_pin.sym} 680 3600 0 0 {name=l164 lab=ibias_feedback}
C {devices/lab_pin.sym} 720 3570 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 720 3600 0 0 {name=l166 lab=vdd}
T {feeds the NMOS mirror} 760 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3600 0 0 {name=MQM L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 3570 0 0 {name=l167 lab=nfb}
C {devices/lab_pin.sym} 1380 3600 0 0 {name=l168 lab=nfb}
C {devices/lab_pin.sym} 1420 3630 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1420 3600 0 0 {name=l170 lab=vss}
T {NMOS mirror diode} 1460 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3600 0 0 {name=MQK L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 3570 0 0 {name=l171 lab=vctlp}
C {devices/lab_pin.sym} 2080 3600 0 0 {name=l172 lab=nfb}
C {devices/lab_pin.sym} 2120 3630 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2120 3600 0 0 {name=l174 lab=vss}
T {sinks the PMOS replica current} 2160 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3600 0 0 {name=MQP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 3630 0 0 {name=l175 lab=vctlp}
C {devices/lab_pin.sym} 2780 3600 0 0 {name=l176 lab=vctlp}
C {devices/lab_pin.sym} 2820 3570 0 0 {name=l177 lab=ibias_main}
C {devices/lab_pin.sym} 2820 3600 0 0 {name=l178 lab=vdd}
T {replica of gp element, source at pb} 2860 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 3600 0 0 {name=MQN1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 3570 0 0 {name=l179 lab=vctln}
C {devices/lab_pin.sym} 3480 3600 0 0 {name=l180 lab=vctln}
C {devices/lab_pin.sym} 3520 3630 0 0 {name=l181 lab=ref}
C {devices/lab_pin.sym} 3520 3600 0 0 {name=l182 lab=vss}
T {replica of Rf element, source at ref} 3560 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MQN2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l183 lab=vctln}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l184 lab=vctln}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l185 lab=ref}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l186 lab=vss}
T {replica of Rf element, source at ref} 60 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4000 0 0 {name=MQN3 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 3970 0 0 {name=l187 lab=vctln}
C {devices/lab_pin.sym} 680 4000 0 0 {name=l188 lab=vctln}
C {devices/lab_pin.sym} 720 4030 0 0 {name=l189 lab=ref}
C {devices/lab_pin.sym} 720 4000 0 0 {name=l190 lab=vss}
T {replica of Rf element, source at ref} 760 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4000 0 0 {name=MQN4 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 3970 0 0 {name=l191 lab=vctln}
C {devices/lab_pin.sym} 1380 4000 0 0 {name=l192 lab=vctln}
C {devices/lab_pin.sym} 1420 4030 0 0 {name=l193 lab=ref}
C {devices/lab_pin.sym} 1420 4000 0 0 {name=l194 lab=vss}
T {replica of Rf element, source at ref} 1460 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 4000 0 0 {name=MQN5 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 3970 0 0 {name=l195 lab=vctln}
C {devices/lab_pin.sym} 2080 4000 0 0 {name=l196 lab=vctln}
C {devices/lab_pin.sym} 2120 4030 0 0 {name=l197 lab=ref}
C {devices/lab_pin.sym} 2120 4000 0 0 {name=l198 lab=vss}
T {replica of Rf element, source at ref} 2160 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 4000 0 0 {name=MRF L=2.1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 3970 0 0 {name=l199 lab=gn}
C {devices/lab_pin.sym} 2780 4000 0 0 {name=l200 lab=vctln}
C {devices/lab_pin.sym} 2820 4030 0 0 {name=l201 lab=amp_out}
C {devices/lab_pin.sym} 2820 4000 0 0 {name=l202 lab=vss}
T {L centres the high-pass corner} 2860 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 4000 0 0 {name=MRP1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 4030 0 0 {name=l203 lab=ibias_main}
C {devices/lab_pin.sym} 3480 4000 0 0 {name=l204 lab=vctlp}
C {devices/lab_pin.sym} 3520 3970 0 0 {name=l205 lab=gp}
C {devices/lab_pin.sym} 3520 4000 0 0 {name=l206 lab=vdd}
T {replica unit, sets the gp time constant} 3560 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4400 0 0 {name=MRP2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 4430 0 0 {name=l207 lab=ibias_main}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l208 lab=vctlp}
C {devices/lab_pin.sym} 20 4370 0 0 {name=l209 lab=gp}
C {devices/lab_pin.sym} 20 4400 0 0 {name=l210 lab=vdd}
T {replica unit, sets the gp time constant} 60 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4400 0 0 {name=MRP3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 4430 0 0 {name=l211 lab=ibias_main}
C {devices/lab_pin.sym} 680 4400 0 0 {name=l212 lab=vctlp}
C {devices/lab_pin.sym} 720 4370 0 0 {name=l213 lab=gp}
C {devices/lab_pin.sym} 720 4400 0 0 {name=l214 lab=vdd}
T {replica unit, sets the gp time constant} 760 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4400 0 0 {name=MRP4 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 4430 0 0 {name=l215 lab=ibias_main}
C {devices/lab_pin.sym} 1380 4400 0 0 {name=l216 lab=vctlp}
C {devices/lab_pin.sym} 1420 4370 0 0 {name=l217 lab=gp}
C {devices/lab_pin.sym} 1420 4400 0 0 {name=l218 lab=vdd}
T {replica unit, sets the gp time constant} 1460 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 4400 0 0 {name=MRP5 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 4430 0 0 {name=l219 lab=ibias_main}
C {devices/lab_pin.sym} 2080 4400 0 0 {name=l220 lab=vctlp}
C {devices/lab_pin.sym} 2120 4370 0 0 {name=l221 lab=gp}
C {devices/lab_pin.sym} 2120 4400 0 0 {name=l222 lab=vdd}
T {replica unit, sets the gp time constant} 2160 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 4400 0 0 {name=MRP6 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 4430 0 0 {name=l223 lab=ibias_main}
C {devices/lab_pin.sym} 2780 4400 0 0 {name=l224 lab=vctlp}
C {devices/lab_pin.sym} 2820 4370 0 0 {name=l225 lab=gp}
C {devices/lab_pin.sym} 2820 4400 0 0 {name=l226 lab=vdd}
T {replica unit, sets the gp time constant} 2860 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 4400 0 0 {name=MST1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 4430 0 0 {name=l227 lab=tm1}
C {devices/lab_pin.sym} 3480 4400 0 0 {name=l228 lab=ibias_main}
C {devices/lab_pin.sym} 3520 4370 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 3520 4400 0 0 {name=l230 lab=vdd}
T {series unit, sets the timer current} 3560 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4800 0 0 {name=MST2 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 4830 0 0 {name=l231 lab=por}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l232 lab=ibias_main}
C {devices/lab_pin.sym} 20 4770 0 0 {name=l233 lab=tm1}
C {devices/lab_pin.sym} 20 4800 0 0 {name=l234 lab=vdd}
T {series unit, sets the timer current} 60 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4800 0 0 {name=CT1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 4770 0 0 {name=l235 lab=por}
C {devices/lab_pin.sym} 700 4830 0 0 {name=l236 lab=vss}
T {timer capacitor unit} 760 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 4800 0 0 {name=CT2 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 4770 0 0 {name=l237 lab=por}
C {devices/lab_pin.sym} 1400 4830 0 0 {name=l238 lab=vss}
T {timer capacitor unit} 1460 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 4800 0 0 {name=CT3 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 4770 0 0 {name=l239 lab=por}
C {devices/lab_pin.sym} 2100 4830 0 0 {name=l240 lab=vss}
T {timer capacitor unit} 2160 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 4800 0 0 {name=CT4 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 4770 0 0 {name=l241 lab=por}
C {devices/lab_pin.sym} 2800 4830 0 0 {name=l242 lab=vss}
T {timer capacitor unit} 2860 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 4800 0 0 {name=CT5 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 4770 0 0 {name=l243 lab=por}
C {devices/lab_pin.sym} 3500 4830 0 0 {name=l244 lab=vss}
T {timer capacitor unit} 3560 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5200 0 0 {name=CT6 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5170 0 0 {name=l245 lab=por}
C {devices/lab_pin.sym} 0 5230 0 0 {name=l246 lab=vss}
T {timer capacitor unit} 60 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 5200 0 0 {name=CT7 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 5170 0 0 {name=l247 lab=por}
C {devices/lab_pin.sym} 700 5230 0 0 {name=l248 lab=vss}
T {timer capacitor unit} 760 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 5200 0 0 {name=CT8 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 5170 0 0 {name=l249 lab=por}
C {devices/lab_pin.sym} 1400 5230 0 0 {name=l250 lab=vss}
T {timer capacitor unit} 1460 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 5200 0 0 {name=CT9 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 5170 0 0 {name=l251 lab=por}
C {devices/lab_pin.sym} 2100 5230 0 0 {name=l252 lab=vss}
T {timer capacitor unit} 2160 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 5200 0 0 {name=CT10 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 5170 0 0 {name=l253 lab=por}
C {devices/lab_pin.sym} 2800 5230 0 0 {name=l254 lab=vss}
T {timer capacitor unit} 2860 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 5200 0 0 {name=MIP L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 5230 0 0 {name=l255 lab=start}
C {devices/lab_pin.sym} 3480 5200 0 0 {name=l256 lab=por}
C {devices/lab_pin.sym} 3520 5170 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 3520 5200 0 0 {name=l258 lab=vdd}
T {strong pull-up sets a high threshold} 3560 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=MIN L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 5570 0 0 {name=l259 lab=start}
C {devices/lab_pin.sym} -20 5600 0 0 {name=l260 lab=por}
C {devices/lab_pin.sym} 20 5630 0 0 {name=l261 lab=vss}
C {devices/lab_pin.sym} 20 5600 0 0 {name=l262 lab=vss}
T {weak inverter, small crowbar current} 60 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5600 0 0 {name=MIQ L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 5630 0 0 {name=l263 lab=startb}
C {devices/lab_pin.sym} 680 5600 0 0 {name=l264 lab=start}
C {devices/lab_pin.sym} 720 5570 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 720 5600 0 0 {name=l266 lab=vdd}
T {second inverter gives a clean edge} 760 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5600 0 0 {name=MIM L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 5570 0 0 {name=l267 lab=startb}
C {devices/lab_pin.sym} 1380 5600 0 0 {name=l268 lab=start}
C {devices/lab_pin.sym} 1420 5630 0 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 1420 5600 0 0 {name=l270 lab=vss}
T {second inverter gives a clean edge} 1460 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 5600 0 0 {name=MSF L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 5570 0 0 {name=l271 lab=amp_out}
C {devices/lab_pin.sym} 2080 5600 0 0 {name=l272 lab=start}
C {devices/lab_pin.sym} 2120 5630 0 0 {name=l273 lab=gn}
C {devices/lab_pin.sym} 2120 5600 0 0 {name=l274 lab=vss}
T {shorts gn to amp_out during start} 2160 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 5600 0 0 {name=MSW L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 5630 0 0 {name=l275 lab=gp}
C {devices/lab_pin.sym} 2780 5600 0 0 {name=l276 lab=startb}
C {devices/lab_pin.sym} 2820 5570 0 0 {name=l277 lab=ibias_main}
C {devices/lab_pin.sym} 2820 5600 0 0 {name=l278 lab=vdd}
T {shorts gp to pb during start} 2860 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 5600 0 0 {name=MSB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 5570 0 0 {name=l279 lab=ibias_feedback}
C {devices/lab_pin.sym} 3480 5600 0 0 {name=l280 lab=start}
C {devices/lab_pin.sym} 3520 5630 0 0 {name=l281 lab=sb}
C {devices/lab_pin.sym} 3520 5600 0 0 {name=l282 lab=vss}
T {opens the pull-down after start} 3560 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6000 0 0 {name=MSL L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 5970 0 0 {name=l283 lab=sb}
C {devices/lab_pin.sym} -20 6000 0 0 {name=l284 lab=ref}
C {devices/lab_pin.sym} 20 6030 0 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 20 6000 0 0 {name=l286 lab=vss}
T {limits the pull-down to a few nA} 60 5990 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 6000 0 0 {name=Cw_gn m=1 value=2f}
C {devices/lab_pin.sym} 700 5970 0 0 {name=l287 lab=gn}
C {devices/lab_pin.sym} 700 6030 0 0 {name=l288 lab=vss}
T {wire load estimate} 760 5990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 6000 0 0 {name=Cw_gp m=1 value=2f}
C {devices/lab_pin.sym} 1400 5970 0 0 {name=l289 lab=gp}
C {devices/lab_pin.sym} 1400 6030 0 0 {name=l290 lab=vss}
T {wire load estimate} 1460 5990 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 6000 0 0 {name=Cw_xp m=1 value=1f}
C {devices/lab_pin.sym} 2100 5970 0 0 {name=l291 lab=xp}
C {devices/lab_pin.sym} 2100 6030 0 0 {name=l292 lab=vss}
T {wire load estimate} 2160 5990 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 6000 0 0 {name=Cw_zn m=1 value=1f}
C {devices/lab_pin.sym} 2800 5970 0 0 {name=l293 lab=zn}
C {devices/lab_pin.sym} 2800 6030 0 0 {name=l294 lab=vss}
T {wire load estimate} 2860 5990 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 6000 0 0 {name=Cw_xb m=1 value=1f}
C {devices/lab_pin.sym} 3500 5970 0 0 {name=l295 lab=xb}
C {devices/lab_pin.sym} 3500 6030 0 0 {name=l296 lab=vss}
T {wire load estimate} 3560 5990 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 6400 0 0 {name=Cw_xbr m=1 value=1f}
C {devices/lab_pin.sym} 0 6370 0 0 {name=l297 lab=xbr}
C {devices/lab_pin.sym} 0 6430 0 0 {name=l298 lab=vss}
T {wire load estimate} 60 6390 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 6400 0 0 {name=Cw_xr m=1 value=1f}
C {devices/lab_pin.sym} 700 6370 0 0 {name=l299 lab=xr}
C {devices/lab_pin.sym} 700 6430 0 0 {name=l300 lab=vss}
T {wire load estimate} 760 6390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 6400 0 0 {name=Cw_zr m=1 value=1f}
C {devices/lab_pin.sym} 1400 6370 0 0 {name=l301 lab=zr}
C {devices/lab_pin.sym} 1400 6430 0 0 {name=l302 lab=vss}
T {wire load estimate} 1460 6390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 6400 0 0 {name=Cw_vctln m=1 value=1f}
C {devices/lab_pin.sym} 2100 6370 0 0 {name=l303 lab=vctln}
C {devices/lab_pin.sym} 2100 6430 0 0 {name=l304 lab=vss}
T {wire load estimate} 2160 6390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 6400 0 0 {name=Cw_vctlp m=1 value=1f}
C {devices/lab_pin.sym} 2800 6370 0 0 {name=l305 lab=vctlp}
C {devices/lab_pin.sym} 2800 6430 0 0 {name=l306 lab=vss}
T {wire load estimate} 2860 6390 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 6400 0 0 {name=Cw_nfb m=1 value=1f}
C {devices/lab_pin.sym} 3500 6370 0 0 {name=l307 lab=nfb}
C {devices/lab_pin.sym} 3500 6430 0 0 {name=l308 lab=vss}
T {wire load estimate} 3560 6390 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 6800 0 0 {name=Cw_por m=1 value=1f}
C {devices/lab_pin.sym} 0 6770 0 0 {name=l309 lab=por}
C {devices/lab_pin.sym} 0 6830 0 0 {name=l310 lab=vss}
T {wire load estimate} 60 6790 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 6800 0 0 {name=Cw_start m=1 value=1f}
C {devices/lab_pin.sym} 700 6770 0 0 {name=l311 lab=start}
C {devices/lab_pin.sym} 700 6830 0 0 {name=l312 lab=vss}
T {wire load estimate} 760 6790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 6800 0 0 {name=Cw_startb m=1 value=1f}
C {devices/lab_pin.sym} 1400 6770 0 0 {name=l313 lab=startb}
C {devices/lab_pin.sym} 1400 6830 0 0 {name=l314 lab=vss}
T {wire load estimate} 1460 6790 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 6800 0 0 {name=Cw_sb m=1 value=1f}
C {devices/lab_pin.sym} 2100 6770 0 0 {name=l315 lab=sb}
C {devices/lab_pin.sym} 2100 6830 0 0 {name=l316 lab=vss}
T {wire load estimate} 2160 6790 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 6800 0 0 {name=Cw_tm1 m=1 value=1f}
C {devices/lab_pin.sym} 2800 6770 0 0 {name=l317 lab=tm1}
C {devices/lab_pin.sym} 2800 6830 0 0 {name=l318 lab=vss}
T {wire load estimate} 2860 6790 0 0 0.2 0.2 {}
