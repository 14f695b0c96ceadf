v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} 60 -460 0 0 0.4 0.4 {}
T {cascode gate diode, 4 units,
one over each diode unit} 40 -360 0 0 0.2 0.2 {}
T {4 units of 5 nA,
4 um length for matching} 20 -30 0 0 0.2 0.2 {}
T {75 nA SINKS} 480 -460 0 0 0.4 0.4 {}
T {15 cascode units at input
density, one over each output unit} 560 -320 0 0 0.2 0.2 {}
T {15 units of 5 nA
in parallel} 560 50 0 0 0.2 0.2 {}
T {15 cascode units at input
density, one over each output unit} 900 -320 0 0 0.2 0.2 {}
T {15 units of 5 nA
in parallel} 900 50 0 0 0.2 0.2 {}
T {15 cascode units at input
density, one over each output unit} 1240 -320 0 0 0.2 0.2 {}
T {15 units of 5 nA
in parallel} 1240 50 0 0 0.2 0.2 {}
T {2 nA SINKS} 1480 -460 0 0 0.4 0.4 {}
T {cascode at
input density} 1660 -320 0 0 0.2 0.2 {}
T {6 units in series,
2 chains give 2 nA} 1580 190 0 0 0.2 0.2 {}
T {cascode at
input density} 2080 -320 0 0 0.2 0.2 {}
T {6 units in series,
2 chains give 2 nA} 2000 190 0 0 0.2 0.2 {}
T {PICOAMPERE DIVIDER} 2100 -540 0 0 0.4 0.4 {}
T {2 nA diode, turns
the current round} 1950 -500 0 0 0.2 0.2 {}
T {sources 2 nA
into the bank} 2360 -500 0 0 0.2 0.2 {}
T {10 parallel units of the divider,
fingers on shared strips} 2260 50 0 0 0.2 0.2 {}
T {10 units in series on shared strips,
the long stack needs no cascode} 2710 100 0 0 0.2 0.2 {}
N 180 -60 180 -30 {lab=vss}
N 0 -300 180 -300 {lab=iref}
N 180 -300 180 -270 {lab=iref}
N 180 -300 240 -300 {lab=iref}
N 240 -300 240 -240 {lab=iref}
N 220 -240 240 -240 {lab=iref}
N 240 -240 240 -190 {lab=iref}
N 180 -210 180 -120 {lab=nm}
N 180 -120 180 -90 {lab=nm}
N 180 -120 260 -120 {lab=nm}
N 260 -120 260 -60 {lab=nm}
N 220 -60 260 -60 {lab=nm}
N 260 -60 260 30 {lab=nm}
N 540 -60 540 -30 {lab=vss}
N 500 -240 500 -190 {lab=iref}
N 500 -60 500 30 {lab=nm}
N 540 -210 540 -150 {lab=y1}
N 540 -150 540 -90 {lab=y1}
N 540 -150 580 -150 {lab=y1}
N 540 -700 540 -270 {lab=ibias_det}
N 540 -700 3000 -700 {lab=ibias_det}
N 880 -60 880 -30 {lab=vss}
N 840 -240 840 -190 {lab=iref}
N 840 -60 840 30 {lab=nm}
N 880 -210 880 -150 {lab=y2}
N 880 -150 880 -90 {lab=y2}
N 880 -150 920 -150 {lab=y2}
N 880 -660 880 -270 {lab=ibias_main}
N 880 -660 3000 -660 {lab=ibias_main}
N 1220 -60 1220 -30 {lab=vss}
N 1180 -240 1180 -190 {lab=iref}
N 1180 -60 1180 30 {lab=nm}
N 1220 -210 1220 -150 {lab=y3}
N 1220 -150 1220 -90 {lab=y3}
N 1220 -150 1260 -150 {lab=y3}
N 1220 -620 1220 -270 {lab=ibias_replica}
N 1220 -620 3000 -620 {lab=ibias_replica}
N 1600 -240 1600 -190 {lab=iref}
N 1520 -30 1520 0 {lab=s40[1..5],vss bus=true}
N 1480 -60 1480 30 {lab=nm}
N 1520 -150 1520 -90 {lab=y4,s40[1..5] bus=true}
N 1760 -30 1760 0 {lab=s41[1..5],vss bus=true}
N 1720 -60 1720 30 {lab=nm}
N 1760 -150 1760 -90 {lab=y4,s41[1..5] bus=true}
N 1640 -210 1640 -160 {lab=y4}
N 1530 -160 1640 -160 {lab=y4}
N 1640 -160 1750 -160 {lab=y4}
N 1640 -580 1640 -270 {lab=ibias_dac}
N 1640 -580 3000 -580 {lab=ibias_dac}
N 2020 -240 2020 -190 {lab=iref}
N 1940 -30 1940 0 {lab=s50[1..5],vss bus=true}
N 1900 -60 1900 30 {lab=nm}
N 1940 -150 1940 -90 {lab=y5,s50[1..5] bus=true}
N 2180 -30 2180 0 {lab=s51[1..5],vss bus=true}
N 2140 -60 2140 30 {lab=nm}
N 2180 -150 2180 -90 {lab=y5,s51[1..5] bus=true}
N 2060 -210 2060 -160 {lab=y5}
N 1950 -160 2060 -160 {lab=y5}
N 2060 -160 2170 -160 {lab=y5}
N 240 -190 500 -190 {lab=iref}
N 500 -190 840 -190 {lab=iref}
N 840 -190 1180 -190 {lab=iref}
N 1180 -190 1600 -190 {lab=iref}
N 1600 -190 2020 -190 {lab=iref}
N 260 30 500 30 {lab=nm}
N 500 30 840 30 {lab=nm}
N 840 30 1180 30 {lab=nm}
N 1180 30 1480 30 {lab=nm}
N 1480 30 1720 30 {lab=nm}
N 1720 30 1900 30 {lab=nm}
N 1900 30 2140 30 {lab=nm}
N 2060 -450 2060 -420 {lab=vdd}
N 2340 -450 2340 -420 {lab=vdd}
N 2060 -360 2060 -270 {lab=pa}
N 2060 -390 2060 -360 {lab=pa}
N 2060 -360 2140 -360 {lab=pa}
N 2140 -420 2140 -360 {lab=pa}
N 2100 -420 2140 -420 {lab=pa}
N 2140 -420 2300 -420 {lab=pa}
N 2340 -60 2340 -30 {lab=vss}
N 2620 -30 2620 0 {lab=fc[1..9],vss bus=true}
N 2340 -390 2340 -120 {lab=nd}
N 2340 -120 2340 -90 {lab=nd}
N 2340 -120 2420 -120 {lab=nd}
N 2420 -120 2420 -60 {lab=nd}
N 2380 -60 2420 -60 {lab=nd}
N 2420 -60 2580 -60 {lab=nd}
N 2620 -150 2620 -90 {lab=ibias_feedback,fc[1..9] bus=true}
N 2630 -200 2630 -160 {lab=ibias_feedback}
N 2630 -200 3000 -200 {lab=ibias_feedback}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 3000 -700 0 0 {name=p2 lab=ibias_det}
C {devices/opin.sym} 3000 -660 0 0 {name=p3 lab=ibias_main}
C {devices/opin.sym} 3000 -620 0 0 {name=p4 lab=ibias_replica}
C {devices/opin.sym} 3000 -200 0 0 {name=p5 lab=ibias_feedback}
C {devices/opin.sym} 3000 -580 0 0 {name=p6 lab=ibias_dac}
C {devices/iopin.sym} 0 -520 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 240 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -240 0 1 {name=MNIC[1..4] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 1 {name=MNI[1..4] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l2 lab=vss}
C {devices/lab_wire.sym} 220 -120 0 1 {name=l3 lab=nm}
C {sky130_fd_pr/nfet_01v8.sym} 520 -240 0 0 {name=MN1C[1..15] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 0 {name=MN1U[1..15] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l6 lab=vss}
C {devices/lab_wire.sym} 580 -150 0 1 {name=l7 lab=y1}
C {sky130_fd_pr/nfet_01v8.sym} 860 -240 0 0 {name=MN2C[1..15] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 860 -60 0 0 {name=MN2U[1..15] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -240 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 880 -30 0 1 {name=l10 lab=vss}
C {devices/lab_wire.sym} 920 -150 0 1 {name=l11 lab=y2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=MN3C[1..15] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MN3U[1..15] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vss}
C {devices/lab_wire.sym} 1260 -150 0 1 {name=l15 lab=y3}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -240 0 0 {name=MN4C L=4 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1640 -240 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=MN4S0[1..6] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l19 lab=s40[1..5],vss}
C {devices/lab_wire.sym} 1520 -120 0 1 {name=l20 lab=y4,s40[1..5]}
C {devices/bus_connect_nolab.sym} 1520 -150 0 0 {name=r21}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -60 0 0 {name=MN4S1[1..6] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 -60 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l25 lab=s41[1..5],vss}
C {devices/lab_wire.sym} 1760 -120 0 1 {name=l26 lab=y4,s41[1..5]}
C {devices/bus_connect_nolab.sym} 1760 -150 0 1 {name=r27}
C {devices/lab_wire.sym} 1600 -160 0 0 {name=l30 lab=y4}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -240 0 0 {name=MN5C L=4 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2060 -240 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -60 0 0 {name=MN5S0[1..6] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 -60 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l34 lab=s50[1..5],vss}
C {devices/lab_wire.sym} 1940 -120 0 1 {name=l35 lab=y5,s50[1..5]}
C {devices/bus_connect_nolab.sym} 1940 -150 0 0 {name=r36}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -60 0 0 {name=MN5S1[1..6] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 -60 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l40 lab=s51[1..5],vss}
C {devices/lab_wire.sym} 2180 -120 0 1 {name=l41 lab=y5,s51[1..5]}
C {devices/bus_connect_nolab.sym} 2180 -150 0 1 {name=r42}
C {devices/lab_wire.sym} 2020 -160 0 0 {name=l45 lab=y5}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -420 0 1 {name=MPA L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -420 0 0 {name=MPC L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2060 -450 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2340 -450 0 1 {name=l48 lab=vdd}
C {devices/lab_wire.sym} 2180 -420 0 1 {name=l49 lab=pa}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -60 0 1 {name=MND[1..10] L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.29 ps=1.29 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -60 0 0 {name=MNE[1..10] L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.29 ps=1.29 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 -30 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l53 lab=fc[1..9],vss}
C {devices/lab_wire.sym} 2460 -60 0 1 {name=l54 lab=nd}
C {devices/lab_wire.sym} 2620 -120 0 1 {name=l56 lab=ibias_feedback,fc[1..9]}
C {devices/bus_connect_nolab.sym} 2620 -150 0 0 {name=r57}
