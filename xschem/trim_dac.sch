v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 160 -680 0 0 0.4 0.4 {}
T {diode of the
2 nA unit} 230 -540 0 0 0.2 0.2 {}
T {unit copy feeds
the sink diode} 510 -540 0 0 0.2 0.2 {}
T {0.4 pF holds the unit gates while steering
nodes swing, small enough for start-up} 20 -640 0 0 0.2 0.2 {}
T {FIXED SINK} 440 -200 0 0 0.4 0.4 {}
T {sink diode, same
area as a unit} 380 10 0 0 0.2 0.2 {}
T {10 sink units,
repeated for matching} 690 10 0 0 0.2 0.2 {}
T {BIT 4} 920 -680 0 0 0.4 0.4 {}
T {16 units of 2 nA,
repeated for matching} 1280 -540 0 0 0.2 0.2 {}
T {keeps the current
into ref constant} 970 -265 0 0 0.2 0.2 {}
T {NMOS switch, 1.3 V
overdrive at 0.45 V} 1320 -265 0 0 0.2 0.2 {}
T {minimum size, static logic} 980 140 0 0 0.2 0.2 {}
T {BIT 3} 1640 -680 0 0 0.4 0.4 {}
T {8 units of 2 nA,
repeated for matching} 2000 -540 0 0 0.2 0.2 {}
T {keeps the current
into ref constant} 1690 -265 0 0 0.2 0.2 {}
T {NMOS switch, 1.3 V
overdrive at 0.45 V} 2040 -265 0 0 0.2 0.2 {}
T {minimum size, static logic} 1700 140 0 0 0.2 0.2 {}
T {BIT 2} 2360 -680 0 0 0.4 0.4 {}
T {4 units of 2 nA,
repeated for matching} 2720 -540 0 0 0.2 0.2 {}
T {keeps the current
into ref constant} 2410 -265 0 0 0.2 0.2 {}
T {NMOS switch, 1.3 V
overdrive at 0.45 V} 2760 -265 0 0 0.2 0.2 {}
T {minimum size, static logic} 2420 140 0 0 0.2 0.2 {}
T {BIT 1} 3080 -680 0 0 0.4 0.4 {}
T {2 units of 2 nA,
repeated for matching} 3440 -540 0 0 0.2 0.2 {}
T {keeps the current
into ref constant} 3130 -265 0 0 0.2 0.2 {}
T {NMOS switch, 1.3 V
overdrive at 0.45 V} 3480 -265 0 0 0.2 0.2 {}
T {minimum size, static logic} 3140 140 0 0 0.2 0.2 {}
T {BIT 0} 3800 -680 0 0 0.4 0.4 {}
T {one 2 nA unit} 4160 -530 0 0 0.2 0.2 {}
T {keeps the current
into ref constant} 3850 -265 0 0 0.2 0.2 {}
T {NMOS switch, 1.3 V
overdrive at 0.45 V} 4200 -265 0 0 0.2 0.2 {}
T {minimum size, static logic} 3860 140 0 0 0.2 0.2 {}
T {OUTPUT} 4560 -300 0 0 0.4 0.4 {}
T {2.99 Mohm for 6 mV a unit,
12 equal segments as drawn} 4660 20 0 0 0.2 0.2 {}
N 220 -510 220 -480 {lab=vdd}
N 500 -510 500 -480 {lab=vdd}
N 180 -480 180 -420 {lab=ibias}
N 220 -450 220 -420 {lab=ibias}
N 0 -420 100 -420 {lab=ibias}
N 100 -420 180 -420 {lab=ibias}
N 180 -420 220 -420 {lab=ibias}
N 220 -420 460 -420 {lab=ibias}
N 460 -480 460 -420 {lab=ibias}
N 460 -420 1220 -420 {lab=ibias}
N 1220 -420 1940 -420 {lab=ibias}
N 1940 -420 2660 -420 {lab=ibias}
N 2660 -420 3380 -420 {lab=ibias}
N 3380 -420 4100 -420 {lab=ibias}
N 500 -60 500 -30 {lab=vss}
N 780 -60 780 -30 {lab=vss}
N 500 -450 500 -120 {lab=nbias}
N 500 -120 500 -90 {lab=nbias}
N 500 -120 580 -120 {lab=nbias}
N 580 -120 580 -60 {lab=nbias}
N 540 -60 580 -60 {lab=nbias}
N 580 -60 650 -60 {lab=nbias}
N 650 -60 740 -60 {lab=nbias}
N 780 -140 780 -90 {lab=ref_in}
N 1260 -510 1260 -480 {lab=vdd}
N 1220 -480 1220 -420 {lab=ibias}
N 1260 -450 1260 -370 {lab=src4}
N 1100 -370 1100 -340 {lab=src4}
N 1100 -370 1260 -370 {lab=src4}
N 1260 -370 1340 -370 {lab=src4}
N 1340 -370 1480 -370 {lab=src4}
N 1480 -370 1480 -340 {lab=src4}
N 1100 -280 1100 -200 {lab=ref}
N 1480 -280 1480 -140 {lab=ref_in}
N 1020 -50 1020 -20 {lab=vdd}
N 1340 -50 1340 -20 {lab=vdd}
N 1020 80 1020 110 {lab=vss}
N 1340 80 1340 110 {lab=vss}
N 0 220 940 220 {lab=trim4}
N 940 30 940 220 {lab=trim4}
N 940 30 980 30 {lab=trim4}
N 980 -20 980 30 {lab=trim4}
N 980 30 980 80 {lab=trim4}
N 1020 10 1020 30 {lab=tb4}
N 1020 30 1020 50 {lab=tb4}
N 1020 30 1140 30 {lab=tb4}
N 1140 30 1300 30 {lab=tb4}
N 1300 -20 1300 30 {lab=tb4}
N 1300 30 1300 80 {lab=tb4}
N 1140 -100 1140 30 {lab=tb4}
N 1140 -310 1140 -100 {lab=tb4}
N 1340 10 1340 30 {lab=t4}
N 1340 30 1340 50 {lab=t4}
N 1340 30 1440 30 {lab=t4}
N 1440 -100 1440 30 {lab=t4}
N 1440 -310 1440 -100 {lab=t4}
N 1980 -510 1980 -480 {lab=vdd}
N 1940 -480 1940 -420 {lab=ibias}
N 1980 -450 1980 -370 {lab=src3}
N 1820 -370 1820 -340 {lab=src3}
N 1820 -370 1980 -370 {lab=src3}
N 1980 -370 2060 -370 {lab=src3}
N 2060 -370 2200 -370 {lab=src3}
N 2200 -370 2200 -340 {lab=src3}
N 1820 -280 1820 -200 {lab=ref}
N 2200 -280 2200 -140 {lab=ref_in}
N 1740 -50 1740 -20 {lab=vdd}
N 2060 -50 2060 -20 {lab=vdd}
N 1740 80 1740 110 {lab=vss}
N 2060 80 2060 110 {lab=vss}
N 0 260 1660 260 {lab=trim3}
N 1660 30 1660 260 {lab=trim3}
N 1660 30 1700 30 {lab=trim3}
N 1700 -20 1700 30 {lab=trim3}
N 1700 30 1700 80 {lab=trim3}
N 1740 10 1740 30 {lab=tb3}
N 1740 30 1740 50 {lab=tb3}
N 1740 30 1860 30 {lab=tb3}
N 1860 30 2020 30 {lab=tb3}
N 2020 -20 2020 30 {lab=tb3}
N 2020 30 2020 80 {lab=tb3}
N 1860 -100 1860 30 {lab=tb3}
N 1860 -310 1860 -100 {lab=tb3}
N 2060 10 2060 30 {lab=t3}
N 2060 30 2060 50 {lab=t3}
N 2060 30 2160 30 {lab=t3}
N 2160 -100 2160 30 {lab=t3}
N 2160 -310 2160 -100 {lab=t3}
N 2700 -510 2700 -480 {lab=vdd}
N 2660 -480 2660 -420 {lab=ibias}
N 2700 -450 2700 -370 {lab=src2}
N 2540 -370 2540 -340 {lab=src2}
N 2540 -370 2700 -370 {lab=src2}
N 2700 -370 2780 -370 {lab=src2}
N 2780 -370 2920 -370 {lab=src2}
N 2920 -370 2920 -340 {lab=src2}
N 2540 -280 2540 -200 {lab=ref}
N 2920 -280 2920 -140 {lab=ref_in}
N 2460 -50 2460 -20 {lab=vdd}
N 2780 -50 2780 -20 {lab=vdd}
N 2460 80 2460 110 {lab=vss}
N 2780 80 2780 110 {lab=vss}
N 0 300 2380 300 {lab=trim2}
N 2380 30 2380 300 {lab=trim2}
N 2380 30 2420 30 {lab=trim2}
N 2420 -20 2420 30 {lab=trim2}
N 2420 30 2420 80 {lab=trim2}
N 2460 10 2460 30 {lab=tb2}
N 2460 30 2460 50 {lab=tb2}
N 2460 30 2580 30 {lab=tb2}
N 2580 30 2740 30 {lab=tb2}
N 2740 -20 2740 30 {lab=tb2}
N 2740 30 2740 80 {lab=tb2}
N 2580 -100 2580 30 {lab=tb2}
N 2580 -310 2580 -100 {lab=tb2}
N 2780 10 2780 30 {lab=t2}
N 2780 30 2780 50 {lab=t2}
N 2780 30 2880 30 {lab=t2}
N 2880 -100 2880 30 {lab=t2}
N 2880 -310 2880 -100 {lab=t2}
N 3420 -510 3420 -480 {lab=vdd}
N 3380 -480 3380 -420 {lab=ibias}
N 3420 -450 3420 -370 {lab=src1}
N 3260 -370 3260 -340 {lab=src1}
N 3260 -370 3420 -370 {lab=src1}
N 3420 -370 3500 -370 {lab=src1}
N 3500 -370 3640 -370 {lab=src1}
N 3640 -370 3640 -340 {lab=src1}
N 3260 -280 3260 -200 {lab=ref}
N 3640 -280 3640 -140 {lab=ref_in}
N 3180 -50 3180 -20 {lab=vdd}
N 3500 -50 3500 -20 {lab=vdd}
N 3180 80 3180 110 {lab=vss}
N 3500 80 3500 110 {lab=vss}
N 0 340 3100 340 {lab=trim1}
N 3100 30 3100 340 {lab=trim1}
N 3100 30 3140 30 {lab=trim1}
N 3140 -20 3140 30 {lab=trim1}
N 3140 30 3140 80 {lab=trim1}
N 3180 10 3180 30 {lab=tb1}
N 3180 30 3180 50 {lab=tb1}
N 3180 30 3300 30 {lab=tb1}
N 3300 30 3460 30 {lab=tb1}
N 3460 -20 3460 30 {lab=tb1}
N 3460 30 3460 80 {lab=tb1}
N 3300 -100 3300 30 {lab=tb1}
N 3300 -310 3300 -100 {lab=tb1}
N 3500 10 3500 30 {lab=t1}
N 3500 30 3500 50 {lab=t1}
N 3500 30 3600 30 {lab=t1}
N 3600 -100 3600 30 {lab=t1}
N 3600 -310 3600 -100 {lab=t1}
N 4140 -510 4140 -480 {lab=vdd}
N 4100 -480 4100 -420 {lab=ibias}
N 4140 -450 4140 -370 {lab=src0}
N 3980 -370 3980 -340 {lab=src0}
N 3980 -370 4140 -370 {lab=src0}
N 4140 -370 4220 -370 {lab=src0}
N 4220 -370 4360 -370 {lab=src0}
N 4360 -370 4360 -340 {lab=src0}
N 3980 -280 3980 -200 {lab=ref}
N 4360 -280 4360 -140 {lab=ref_in}
N 3900 -50 3900 -20 {lab=vdd}
N 4220 -50 4220 -20 {lab=vdd}
N 3900 80 3900 110 {lab=vss}
N 4220 80 4220 110 {lab=vss}
N 0 380 3820 380 {lab=trim0}
N 3820 30 3820 380 {lab=trim0}
N 3820 30 3860 30 {lab=trim0}
N 3860 -20 3860 30 {lab=trim0}
N 3860 30 3860 80 {lab=trim0}
N 3900 10 3900 30 {lab=tb0}
N 3900 30 3900 50 {lab=tb0}
N 3900 30 4020 30 {lab=tb0}
N 4020 30 4180 30 {lab=tb0}
N 4180 -20 4180 30 {lab=tb0}
N 4180 30 4180 80 {lab=tb0}
N 4020 -100 4020 30 {lab=tb0}
N 4020 -310 4020 -100 {lab=tb0}
N 4220 10 4220 30 {lab=t0}
N 4220 30 4220 50 {lab=t0}
N 4220 30 4320 30 {lab=t0}
N 4320 -100 4320 30 {lab=t0}
N 4320 -310 4320 -100 {lab=t0}
N 0 -560 220 -560 {lab=vdd}
N 220 -560 500 -560 {lab=vdd}
N 500 -560 1260 -560 {lab=vdd}
N 1260 -560 1980 -560 {lab=vdd}
N 1980 -560 2700 -560 {lab=vdd}
N 2700 -560 3420 -560 {lab=vdd}
N 3420 -560 4140 -560 {lab=vdd}
N 220 -560 220 -510 {lab=vdd}
N 500 -560 500 -510 {lab=vdd}
N 1260 -560 1260 -510 {lab=vdd}
N 1980 -560 1980 -510 {lab=vdd}
N 2700 -560 2700 -510 {lab=vdd}
N 3420 -560 3420 -510 {lab=vdd}
N 4140 -560 4140 -510 {lab=vdd}
N 1100 -200 1820 -200 {lab=ref}
N 1820 -200 2540 -200 {lab=ref}
N 2540 -200 3260 -200 {lab=ref}
N 3260 -200 3980 -200 {lab=ref}
N 3980 -200 4600 -200 {lab=ref}
N 4600 -200 4960 -200 {lab=ref}
N 780 -140 1480 -140 {lab=ref_in}
N 1480 -140 2200 -140 {lab=ref_in}
N 2200 -140 2920 -140 {lab=ref_in}
N 2920 -140 3640 -140 {lab=ref_in}
N 3640 -140 4360 -140 {lab=ref_in}
N 4360 -140 4600 -140 {lab=ref_in}
N 4600 -140 4960 -140 {lab=ref_in}
N 4620 -20 4620 10 {lab=rt[1..11],ref bus=true}
N 4620 70 4620 100 {lab=ref_in,rt[1..11] bus=true}
C {devices/ipin.sym} 0 220 0 0 {name=p1 lab=trim4}
C {devices/ipin.sym} 0 260 0 0 {name=p2 lab=trim3}
C {devices/ipin.sym} 0 300 0 0 {name=p3 lab=trim2}
C {devices/ipin.sym} 0 340 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} 0 380 0 0 {name=p5 lab=trim0}
C {devices/iopin.sym} 0 -420 0 1 {name=p6 lab=ibias}
C {devices/iopin.sym} 4960 -200 0 0 {name=p7 lab=ref}
C {devices/iopin.sym} 4960 -140 0 0 {name=p8 lab=ref_in}
C {devices/iopin.sym} 0 -560 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 460 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MPD L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 480 -480 0 0 {name=MPF L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 1 {name=MND L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 760 -60 0 0 {name=MNS[0..9] L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 600 -60 0 1 {name=l3 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -480 0 0 {name=MPU4_[0..15] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -310 2 0 {name=MSR4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -310 2 1 {name=MSI4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -310 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 1480 -310 0 1 {name=l6 lab=vss}
C {devices/lab_wire.sym} 1280 -370 0 1 {name=l7 lab=src4}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -20 0 0 {name=MBP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MBN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -20 0 0 {name=MCP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1320 80 0 0 {name=MCN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1340 -50 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1340 110 0 1 {name=l12 lab=vss}
C {devices/lab_wire.sym} 1180 30 0 1 {name=l13 lab=tb4}
C {devices/lab_wire.sym} 1380 30 0 1 {name=l15 lab=t4}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -480 0 0 {name=MPU3_[0..7] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -310 2 0 {name=MSR3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -310 2 1 {name=MSI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -310 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 2200 -310 0 1 {name=l18 lab=vss}
C {devices/lab_wire.sym} 2000 -370 0 1 {name=l19 lab=src3}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -20 0 0 {name=MBP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 80 0 0 {name=MBN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -20 0 0 {name=MCP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2040 80 0 0 {name=MCN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2060 -50 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1740 110 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2060 110 0 1 {name=l24 lab=vss}
C {devices/lab_wire.sym} 1900 30 0 1 {name=l25 lab=tb3}
C {devices/lab_wire.sym} 2100 30 0 1 {name=l27 lab=t3}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -480 0 0 {name=MPU2_[0..3] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -310 2 0 {name=MSR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -310 2 1 {name=MSI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 -310 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 2920 -310 0 1 {name=l30 lab=vss}
C {devices/lab_wire.sym} 2720 -370 0 1 {name=l31 lab=src2}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -20 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2440 80 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -20 0 0 {name=MCP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2760 80 0 0 {name=MCN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2460 -50 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2780 -50 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2460 110 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2780 110 0 1 {name=l36 lab=vss}
C {devices/lab_wire.sym} 2620 30 0 1 {name=l37 lab=tb2}
C {devices/lab_wire.sym} 2820 30 0 1 {name=l39 lab=t2}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -480 0 0 {name=MPU1_[0..1] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3280 -310 2 0 {name=MSR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3620 -310 2 1 {name=MSI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3260 -310 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 3640 -310 0 1 {name=l42 lab=vss}
C {devices/lab_wire.sym} 3440 -370 0 1 {name=l43 lab=src1}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -20 0 0 {name=MBP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3160 80 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -20 0 0 {name=MCP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3480 80 0 0 {name=MCN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 -50 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 3500 -50 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 3180 110 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 3500 110 0 1 {name=l48 lab=vss}
C {devices/lab_wire.sym} 3340 30 0 1 {name=l49 lab=tb1}
C {devices/lab_wire.sym} 3540 30 0 1 {name=l51 lab=t1}
C {sky130_fd_pr/pfet_01v8.sym} 4120 -480 0 0 {name=MPU0_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -310 2 0 {name=MSR0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4340 -310 2 1 {name=MSI0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3980 -310 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 4360 -310 0 1 {name=l54 lab=vss}
C {devices/lab_wire.sym} 4160 -370 0 1 {name=l55 lab=src0}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -20 0 0 {name=MBP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3880 80 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -20 0 0 {name=MCP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4200 80 0 0 {name=MCN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3900 -50 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 4220 -50 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 3900 110 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 4220 110 0 1 {name=l60 lab=vss}
C {devices/lab_wire.sym} 4060 30 0 1 {name=l61 lab=tb0}
C {devices/lab_wire.sym} 4260 30 0 1 {name=l63 lab=t0}
C {sky130_fd_pr/res_xhigh_po.sym} 4620 40 0 0 {name=RT[1..12] W=0.35 L=33.86 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4600 40 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 4620 -20 0 1 {name=l67 lab=rt[1..11],ref}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l68 lab=ref_in,rt[1..11]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -450 2 0 {name=CD[1:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -480 1 0 {name=l67 lab=vdd}
