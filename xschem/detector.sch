v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS REPLICA} -100 -660 0 0 0.3 0.3 {}
T {DETECTOR} 560 -660 0 0 0.3 0.3 {}
T {6 units carry the
75 nA sink} -20 -440 0 1 0.2 0.2 {}
T {6 units feed 75 nA
to the replica} 270 -445 0 0 0.2 0.2 {}
T {3 of 7 fingers,
replica of M2} 250 -245 0 1 0.2 0.2 {}
T {3 of 7 fingers,
replica of M1} 250 -45 0 1 0.2 0.2 {}
T {70 x 70 um, about
10 pF on rf_bias} 75 -80 0 0 0.2 0.2 {}
T {7 fingers, 1.26 um^2 gate
keeps Cin low} 650 -45 0 0 0.2 0.2 {}
T {cascode holds the M1 drain
at the replica level} 650 -245 0 0 0.2 0.2 {}
T {7 units source (1 - k) I} 650 -445 0 0 0.2 0.2 {}
T {7 diode units carry k I,
k = 0.5} 1060 -445 0 0 0.2 0.2 {}
N 20 -480 -20 -480 {lab=vdd}
N 260 -480 300 -480 {lab=vdd}
N 260 -280 220 -280 {lab=vss}
N 260 -80 220 -80 {lab=vss}
N 20 -450 20 -400 {lab=ibias}
N -200 -400 20 -400 {lab=ibias}
N 20 -400 80 -400 {lab=ibias}
N 80 -400 80 -480 {lab=ibias}
N 60 -480 220 -480 {lab=ibias}
N 260 -450 260 -310 {lab=vcas}
N 320 -280 320 -340 {lab=vcas}
N 320 -340 260 -340 {lab=vcas}
N 260 -250 260 -110 {lab=rf_bias}
N 300 -80 320 -80 {lab=rf_bias}
N 320 -80 320 -140 {lab=rf_bias}
N 320 -140 260 -140 {lab=rf_bias}
N -200 -180 60 -180 {lab=rf_bias}
N 60 -180 260 -180 {lab=rf_bias}
N 60 -180 60 -150 {lab=rf_bias}
N 640 -80 680 -80 {lab=vss}
N 640 -280 680 -280 {lab=vss}
N 440 -80 600 -80 {lab=rf_gate}
N 300 -280 320 -280 {lab=vcas}
N 320 -280 600 -280 {lab=vcas}
N 640 -250 640 -110 {lab=x}
N 640 -480 680 -480 {lab=vdd}
N 980 -480 940 -480 {lab=vdd}
N 640 -450 640 -400 {lab=det_out}
N 640 -400 640 -310 {lab=det_out}
N 640 -400 980 -400 {lab=det_out}
N 980 -400 1040 -400 {lab=det_out}
N 1040 -400 1160 -400 {lab=det_out}
N 980 -450 980 -400 {lab=det_out}
N 1020 -480 1040 -480 {lab=det_out}
N 1040 -480 1040 -400 {lab=det_out}
N 600 -480 560 -480 {lab=ibias}
N -200 -560 20 -560 {lab=vdd}
N 20 -560 260 -560 {lab=vdd}
N 260 -560 640 -560 {lab=vdd}
N 640 -560 980 -560 {lab=vdd}
N 20 -510 20 -560 {lab=vdd}
N 260 -510 260 -560 {lab=vdd}
N 640 -510 640 -560 {lab=vdd}
N 980 -510 980 -560 {lab=vdd}
N -200 40 60 40 {lab=vss}
N 60 40 260 40 {lab=vss}
N 260 40 640 40 {lab=vss}
N 60 -90 60 40 {lab=vss}
N 260 -50 260 40 {lab=vss}
N 640 -50 640 40 {lab=vss}
C {devices/ipin.sym} 440 -80 0 0 {name=p1 lab=rf_gate}
C {devices/iopin.sym} -200 -180 0 1 {name=p2 lab=rf_bias}
C {devices/iopin.sym} -200 -400 0 1 {name=p3 lab=ibias}
C {devices/opin.sym} 1160 -400 0 0 {name=p4 lab=det_out}
C {devices/iopin.sym} -200 -560 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 40 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 -480 0 1 {name=MPB[6:1] L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 240 -480 0 0 {name=MPR[6:1] L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 280 -280 0 1 {name=MRC L="tcleval([rf_geometry l rep])" W="tcleval([rf_geometry w rep])" nf="tcleval([rf_geometry nf rep])" mult=1 model=nfet_01v8 spiceprefix=X
ad="tcleval([rf_geometry ad rep])" as="tcleval([rf_geometry as rep])" pd="tcleval([rf_geometry pd rep])" ps="tcleval([rf_geometry ps rep])"
nrd="tcleval([rf_geometry nrd rep])" nrs="tcleval([rf_geometry nrs rep])" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 280 -80 0 1 {name=MR L="tcleval([rf_geometry l rep])" W="tcleval([rf_geometry w rep])" nf="tcleval([rf_geometry nf rep])" mult=1 model=nfet_01v8 spiceprefix=X
ad="tcleval([rf_geometry ad rep])" as="tcleval([rf_geometry as rep])" pd="tcleval([rf_geometry pd rep])" ps="tcleval([rf_geometry ps rep])"
nrd="tcleval([rf_geometry nrd rep])" nrs="tcleval([rf_geometry nrs rep])" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -120 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -80 0 0 {name=M1 L="tcleval([rf_geometry l det])" W="tcleval([rf_geometry w det])" nf="tcleval([rf_geometry nf det])" mult=1 model=nfet_01v8 spiceprefix=X
ad="tcleval([rf_geometry ad det])" as="tcleval([rf_geometry as det])" pd="tcleval([rf_geometry pd det])" ps="tcleval([rf_geometry ps det])"
nrd="tcleval([rf_geometry nrd det])" nrs="tcleval([rf_geometry nrs det])" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 620 -280 0 0 {name=M2 L="tcleval([rf_geometry l det])" W="tcleval([rf_geometry w det])" nf="tcleval([rf_geometry nf det])" mult=1 model=nfet_01v8 spiceprefix=X
ad="tcleval([rf_geometry ad det])" as="tcleval([rf_geometry as det])" pd="tcleval([rf_geometry pd det])" ps="tcleval([rf_geometry ps det])"
nrd="tcleval([rf_geometry nrd det])" nrs="tcleval([rf_geometry nrs det])" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 620 -480 0 0 {name=MPS[7:1] L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 1 {name=MPD[7:1] L=0.4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -480 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -280 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -480 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -480 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -480 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_wire.sym} 500 -280 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_wire.sym} 640 -170 3 0 {name=l11 sig_type=std_logic lab=x}
