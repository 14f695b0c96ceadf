v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=rf_gate}
C {devices/iopin.sym} -600 -760 0 0 {name=p2 lab=rf_bias}
C {devices/iopin.sym} -600 -720 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -600 -680 0 0 {name=p4 lab=det_out}
C {devices/iopin.sym} -600 -640 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -600 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L="tcleval([rf_geometry l det])" W="tcleval([rf_geometry w det])" nf="tcleval([rf_geometry nf det])" mult=1 model=nfet_01v8 spiceprefix=X
ad="tcleval([rf_geometry ad det])" as="tcleval([rf_geometry as det])" pd="tcleval([rf_geometry pd det])" ps="tcleval([rf_geometry ps det])"
nrd="tcleval([rf_geometry nrd det])" nrs="tcleval([rf_geometry nrs det])" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=rf_gate}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {input, 1.26 um^2 gate for low Cin} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L="tcleval([rf_geometry l det])" W="tcleval([rf_geometry w det])" nf="tcleval([rf_geometry nf det])" mult=1 model=nfet_01v8 spiceprefix=X
ad="tcleval([rf_geometry ad det])" as="tcleval([rf_geometry as det])" pd="tcleval([rf_geometry pd det])" ps="tcleval([rf_geometry ps det])"
nrd="tcleval([rf_geometry nrd det])" nrs="tcleval([rf_geometry nrs det])" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=det_out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=vcas}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {cascode holds M1 drain at replica} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MR L="tcleval([rf_geometry l rep])" W="tcleval([rf_geometry w rep])" nf="tcleval([rf_geometry nf rep])" mult=1 model=nfet_01v8 spiceprefix=X
ad="tcleval([rf_geometry ad rep])" as="tcleval([rf_geometry as rep])" pd="tcleval([rf_geometry pd rep])" ps="tcleval([rf_geometry ps rep])"
nrd="tcleval([rf_geometry nrd rep])" nrs="tcleval([rf_geometry nrs rep])" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=l9 lab=rf_bias}
C {devices/lab_pin.sym} 580 400 0 0 {name=l10 lab=rf_bias}
C {devices/lab_pin.sym} 620 430 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l12 lab=vss}
T {3 of 7 fingers, replica of M1} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MRC L="tcleval([rf_geometry l rep])" W="tcleval([rf_geometry w rep])" nf="tcleval([rf_geometry nf rep])" mult=1 model=nfet_01v8 spiceprefix=X
ad="tcleval([rf_geometry ad rep])" as="tcleval([rf_geometry as rep])" pd="tcleval([rf_geometry pd rep])" ps="tcleval([rf_geometry ps rep])"
nrd="tcleval([rf_geometry nrd rep])" nrs="tcleval([rf_geometry nrs rep])" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l13 lab=vcas}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 lab=vcas}
C {devices/lab_pin.sym} 620 230 0 0 {name=l15 lab=rf_bias}
C {devices/lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
T {3 of 7 fingers, replica of M2} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPB1 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l19 lab=ibias}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l20 lab=vdd}
T {unit, 6 carry the 75 nA sink} 1240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MPB2 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l24 lab=vdd}
T {unit, 6 carry the 75 nA sink} 1640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPB3 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l28 lab=vdd}
T {unit, 6 carry the 75 nA sink} 2040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MPB4 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l32 lab=vdd}
T {unit, 6 carry the 75 nA sink} 2440 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MPB5 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -430 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 2820 -370 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 2820 -400 0 0 {name=l36 lab=vdd}
T {unit, 6 carry the 75 nA sink} 2840 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MPB6 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -430 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 3220 -370 0 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 3220 -400 0 0 {name=l40 lab=vdd}
T {unit, 6 carry the 75 nA sink} 3240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPR1 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l43 lab=vcas}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l44 lab=vdd}
T {unit, 6 feed 75 nA to replica} 1240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPR2 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l47 lab=vcas}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l48 lab=vdd}
T {unit, 6 feed 75 nA to replica} 1640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MPR3 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l51 lab=vcas}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l52 lab=vdd}
T {unit, 6 feed 75 nA to replica} 2040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MPR4 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l54 lab=ibias}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l55 lab=vcas}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l56 lab=vdd}
T {unit, 6 feed 75 nA to replica} 2440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MPR5 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l59 lab=vcas}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l60 lab=vdd}
T {unit, 6 feed 75 nA to replica} 2840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MPR6 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -230 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l62 lab=ibias}
C {devices/lab_pin.sym} 3220 -170 0 0 {name=l63 lab=vcas}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l64 lab=vdd}
T {unit, 6 feed 75 nA to replica} 3240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPS1 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l67 lab=det_out}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 lab=vdd}
T {unit, 7 source (1 - k) I} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPS2 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l70 lab=ibias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l71 lab=det_out}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l72 lab=vdd}
T {unit, 7 source (1 - k) I} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPS3 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l75 lab=det_out}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l76 lab=vdd}
T {unit, 7 source (1 - k) I} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPS4 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l79 lab=det_out}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l80 lab=vdd}
T {unit, 7 source (1 - k) I} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPS5 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l82 lab=ibias}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l83 lab=det_out}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l84 lab=vdd}
T {unit, 7 source (1 - k) I} 2840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MPS6 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l86 lab=ibias}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l87 lab=det_out}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l88 lab=vdd}
T {unit, 7 source (1 - k) I} 3240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPS7 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l90 lab=ibias}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l91 lab=det_out}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l92 lab=vdd}
T {unit, 7 source (1 - k) I} 3640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPD1 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l94 lab=det_out}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l95 lab=det_out}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l96 lab=vdd}
T {unit, 7 diode k I, k 0.5} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPD2 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l98 lab=det_out}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l99 lab=det_out}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l100 lab=vdd}
T {unit, 7 diode k I, k 0.5} 1640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPD3 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l102 lab=det_out}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l103 lab=det_out}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l104 lab=vdd}
T {unit, 7 diode k I, k 0.5} 2040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MPD4 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l106 lab=det_out}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l107 lab=det_out}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l108 lab=vdd}
T {unit, 7 diode k I, k 0.5} 2440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MPD5 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l110 lab=det_out}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l111 lab=det_out}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l112 lab=vdd}
T {unit, 7 diode k I, k 0.5} 2840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MPD6 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l114 lab=det_out}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l115 lab=det_out}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l116 lab=vdd}
T {unit, 7 diode k I, k 0.5} 3240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=MPD7 L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 170 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l118 lab=det_out}
C {devices/lab_pin.sym} 3620 230 0 0 {name=l119 lab=det_out}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l120 lab=vdd}
T {unit, 7 diode k I, k 0.5} 3640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l121 lab=rf_bias}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l122 lab=vss}
T {70 x 70 um, about 10 pF on rf_bias} 1040 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 700 0 0 {name=Cw_x m=1 value=2f}
C {devices/lab_pin.sym} 0 670 0 0 {name=l123 lab=x}
C {devices/lab_pin.sym} 0 730 0 0 {name=l124 lab=vss}
T {wire load estimate} 20 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 700 0 0 {name=Cw_vcas m=1 value=2f}
C {devices/lab_pin.sym} 300 670 0 0 {name=l125 lab=vcas}
C {devices/lab_pin.sym} 300 730 0 0 {name=l126 lab=vss}
T {wire load estimate} 320 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 700 0 0 {name=Cw_rf_gate m=1 value=2f}
C {devices/lab_pin.sym} 600 670 0 0 {name=l127 lab=rf_gate}
C {devices/lab_pin.sym} 600 730 0 0 {name=l128 lab=vss}
T {wire load estimate} 620 690 0 0 0.2 0.2 {}
