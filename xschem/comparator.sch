v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {equal load on
both latch sides} 830 -392 0 0 0.2 0.2 {}
T {equal load on
both latch sides} 830 118 0 0 0.2 0.2 {}
T {NAND,
minimum size} 1230 -392 0 0 0.2 0.2 {}
T {NAND,
minimum size} 1230 118 0 0 0.2 0.2 {}
T {output buffer,
minimum length} 1990 118 0 0 0.2 0.2 {}
T {long L limits crowbar
on the 5 ns clk edge} -530 598 0 0 0.2 0.2 {}
T {minimum size,
sharpens the edge} -230 598 0 0 0.2 0.2 {}
T {drives the tail and
reset gates} 70 598 0 0 0.2 0.2 {}
T {small tail,
speed is ample} 12 -410 0 0 0.2 0.2 {}
T {short PMOS pair, resolves inputs
near 0.8 V at ss_cold in half a period} -260 -305 0 1 0.2 0.2 {}
T {0.36 um2 keeps offset inside trim range and the
kick on amp_out small, as two 0.5 um by 0.36 um
units in a common-centroid quad} 300 -305 0 0 0.2 0.2 {}
T {latch PMOS,
minimum size} -212 -72 0 1 0.2 0.2 {}
T {latch PMOS,
minimum size} 212 -72 0 0 0.2 0.2 {}
T {latch NMOS,
minimum size} -212 108 0 1 0.2 0.2 {}
T {latch NMOS,
minimum size} 212 108 0 0 0.2 0.2 {}
T {reset clears the
last decision} -348 -162 0 0 0.2 0.2 {}
T {reset clears the
last decision} 348 -162 0 1 0.2 0.2 {}
T {reset,
minimum size} -408 108 0 0 0.2 0.2 {}
T {reset,
minimum size} 408 108 0 1 0.2 0.2 {}
T {STRONGARM} -120 -720 0 0 0.3 0.3 {}
T {SR LATCH} 1100 -720 0 0 0.3 0.3 {}
T {OUTPUT BUFFER} 1880 -210 0 0 0.3 0.3 {}
T {CLOCK BUFFER} -640 250 0 0 0.3 0.3 {}
N 0 -440 40 -440 {lab=vdd}
N -200 -280 -160 -280 {lab=vdd}
N 200 -280 160 -280 {lab=vdd}
N -200 -100 -240 -100 {lab=vdd}
N 200 -100 240 -100 {lab=vdd}
N -200 80 -240 80 {lab=vss}
N 200 80 240 80 {lab=vss}
N -360 -190 -320 -190 {lab=vss}
N 360 -190 320 -190 {lab=vss}
N -420 80 -380 80 {lab=vss}
N 420 80 380 80 {lab=vss}
N -40 -440 -80 -440 {lab=clkb}
N -400 -190 -440 -190 {lab=clkb}
N 400 -190 440 -190 {lab=clkb}
N -460 80 -500 80 {lab=clkb}
N 460 80 500 80 {lab=clkb}
N 0 -470 0 -660 {lab=vdd}
N 0 -410 0 -340 {lab=tail}
N -200 -310 -200 -340 {lab=tail}
N -200 -340 200 -340 {lab=tail}
N 200 -340 200 -310 {lab=tail}
N -700 -280 -240 -280 {lab=inp}
N -700 -580 280 -580 {lab=inn}
N 280 -580 280 -280 {lab=inn}
N 280 -280 240 -280 {lab=inn}
N -200 -250 -200 -130 {lab=x_inp}
N 200 -250 200 -130 {lab=x_inn}
N -200 -70 -200 50 {lab=sa_n}
N 200 -70 200 50 {lab=sa_p}
N -160 -100 -160 80 {lab=sa_p}
N 160 -100 160 80 {lab=sa_n}
N -160 -30 200 -30 {lab=sa_p}
N -200 10 160 10 {lab=sa_n}
N -200 -220 -360 -220 {lab=x_inp}
N 200 -220 360 -220 {lab=x_inn}
N -200 50 -420 50 {lab=sa_n}
N 200 50 420 50 {lab=sa_p}
N -360 -160 -360 -140 {lab=vss}
N 360 -160 360 -140 {lab=vss}
N -200 110 -200 160 {lab=vss}
N 200 110 200 160 {lab=vss}
N -420 110 -420 160 {lab=vss}
N -420 160 -200 160 {lab=vss}
N -200 160 200 160 {lab=vss}
N 200 160 420 160 {lab=vss}
N 420 110 420 160 {lab=vss}
N 420 160 420 650 {lab=vss}
N 200 -30 580 -30 {lab=sa_p}
N 580 -30 580 -500 {lab=sa_p}
N 580 -500 760 -500 {lab=sa_p}
N 160 10 660 10 {lab=sa_n}
N 660 10 760 10 {lab=sa_n}
N 820 -580 860 -580 {lab=vdd}
N 820 -420 860 -420 {lab=vss}
N 780 -580 760 -580 {lab=sa_p}
N 760 -580 760 -420 {lab=sa_p}
N 760 -420 780 -420 {lab=sa_p}
N 820 -550 820 -450 {lab=set_n}
N 820 -70 860 -70 {lab=vdd}
N 820 90 860 90 {lab=vss}
N 780 -70 760 -70 {lab=sa_n}
N 760 -70 760 90 {lab=sa_n}
N 760 90 780 90 {lab=sa_n}
N 820 -40 820 60 {lab=reset_n}
N 1220 -580 1260 -580 {lab=vdd}
N 1440 -580 1400 -580 {lab=vdd}
N 1220 -420 1260 -420 {lab=vss}
N 1220 -300 1180 -300 {lab=vss}
N 1180 -580 1160 -580 {lab=set_n}
N 1160 -580 1160 -420 {lab=set_n}
N 1160 -420 1180 -420 {lab=set_n}
N 1220 -550 1220 -450 {lab=q}
N 1440 -550 1440 -500 {lab=q}
N 1440 -500 1220 -500 {lab=q}
N 1220 -390 1220 -330 {lab=mid_q}
N 1480 -580 1500 -580 {lab=qb}
N 1500 -580 1500 -300 {lab=qb}
N 1500 -300 1260 -300 {lab=qb}
N 1220 -70 1260 -70 {lab=vdd}
N 1440 -70 1400 -70 {lab=vdd}
N 1220 90 1260 90 {lab=vss}
N 1220 210 1180 210 {lab=vss}
N 1180 -70 1160 -70 {lab=reset_n}
N 1160 -70 1160 90 {lab=reset_n}
N 1160 90 1180 90 {lab=reset_n}
N 1220 -40 1220 60 {lab=qb}
N 1440 -40 1440 10 {lab=qb}
N 1440 10 1220 10 {lab=qb}
N 1220 120 1220 180 {lab=mid_qb}
N 1480 -70 1500 -70 {lab=q}
N 1500 -70 1500 210 {lab=q}
N 1500 210 1260 210 {lab=q}
N 820 -500 1160 -500 {lab=set_n}
N 820 10 1160 10 {lab=reset_n}
N 1440 -500 1580 -500 {lab=q}
N 1580 -500 1580 -40 {lab=q}
N 1580 -40 1500 -40 {lab=q}
N 1440 10 1740 10 {lab=qb}
N 1740 10 1740 -550 {lab=qb}
N 1740 -550 1500 -550 {lab=qb}
N 1980 -70 2020 -70 {lab=vdd}
N 1980 90 2020 90 {lab=vss}
N 1940 -70 1920 -70 {lab=qb}
N 1920 -70 1920 90 {lab=qb}
N 1920 90 1940 90 {lab=qb}
N 1980 -40 1980 60 {lab=out}
N 1740 10 1920 10 {lab=qb}
N 1980 10 2120 10 {lab=out}
N -700 -660 0 -660 {lab=vdd}
N 0 -660 820 -660 {lab=vdd}
N 820 -660 1220 -660 {lab=vdd}
N 1220 -660 1440 -660 {lab=vdd}
N 820 -610 820 -660 {lab=vdd}
N 1220 -610 1220 -660 {lab=vdd}
N 1440 -610 1440 -660 {lab=vdd}
N 780 -240 820 -240 {lab=vss}
N 820 -240 1220 -240 {lab=vss}
N 820 -390 820 -240 {lab=vss}
N 1220 -270 1220 -240 {lab=vss}
N 780 -150 820 -150 {lab=vdd}
N 820 -150 1220 -150 {lab=vdd}
N 1220 -150 1440 -150 {lab=vdd}
N 820 -100 820 -150 {lab=vdd}
N 1220 -100 1220 -150 {lab=vdd}
N 1440 -100 1440 -150 {lab=vdd}
N 1980 -100 1980 -150 {lab=vdd}
N 1980 -150 2020 -150 {lab=vdd}
N 820 120 820 270 {lab=vss}
N 1220 240 1220 270 {lab=vss}
N 1980 120 1980 270 {lab=vss}
N 780 270 820 270 {lab=vss}
N 820 270 1220 270 {lab=vss}
N 1220 270 1980 270 {lab=vss}
N 780 270 780 650 {lab=vss}
N -540 410 -500 410 {lab=vdd}
N -540 570 -500 570 {lab=vss}
N -580 410 -600 410 {lab=clk}
N -600 410 -600 570 {lab=clk}
N -600 570 -580 570 {lab=clk}
N -540 440 -540 540 {lab=clk1}
N -240 410 -200 410 {lab=vdd}
N -240 570 -200 570 {lab=vss}
N -280 410 -300 410 {lab=clk1}
N -300 410 -300 570 {lab=clk1}
N -300 570 -280 570 {lab=clk1}
N -240 440 -240 540 {lab=clk2}
N 60 410 100 410 {lab=vdd}
N 60 570 100 570 {lab=vss}
N 20 410 0 410 {lab=clk2}
N 0 410 0 570 {lab=clk2}
N 0 570 20 570 {lab=clk2}
N 60 440 60 540 {lab=clkb}
N -700 490 -600 490 {lab=clk}
N -540 490 -300 490 {lab=clk1}
N -240 490 0 490 {lab=clk2}
N 60 490 240 490 {lab=clkb}
N -620 330 -540 330 {lab=vdd}
N -540 330 -240 330 {lab=vdd}
N -240 330 60 330 {lab=vdd}
N -540 380 -540 330 {lab=vdd}
N -540 600 -540 650 {lab=vss}
N -240 380 -240 330 {lab=vdd}
N -240 600 -240 650 {lab=vss}
N 60 380 60 330 {lab=vdd}
N 60 600 60 650 {lab=vss}
N -700 650 -540 650 {lab=vss}
N -540 650 -240 650 {lab=vss}
N -240 650 -400 650 {lab=vss}
N -400 650 -100 650 {lab=vss}
N -100 650 60 650 {lab=vss}
N 60 650 160 650 {lab=vss}
N 160 650 420 650 {lab=vss}
N 420 650 780 650 {lab=vss}
C {devices/ipin.sym} -700 -280 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 -580 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -700 490 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 2120 10 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -700 -660 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 650 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -20 -440 0 0 {name=MT L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -220 -280 0 0 {name=M1[1:0] L=0.36 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 220 -280 0 1 {name=M2[1:0] L=0.36 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -180 -100 0 1 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -180 80 0 1 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 180 80 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -380 -190 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 380 -190 0 1 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -440 80 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 440 80 0 1 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 800 -580 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 -420 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 800 -70 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 90 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -580 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -580 0 1 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -420 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 1 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -70 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -70 0 1 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 90 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1240 210 0 1 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -70 0 0 {name=MOP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1960 90 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -560 410 0 0 {name=MCP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -560 570 0 0 {name=MCN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -260 410 0 0 {name=MCP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -260 570 0 0 {name=MCN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 40 410 0 0 {name=MCP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 40 570 0 0 {name=MCN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 -440 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 -280 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 -280 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 80 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 -190 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 80 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 80 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -440 0 0 {name=l12 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -440 -190 0 0 {name=l13 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 440 -190 0 1 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -500 80 0 0 {name=l15 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 500 80 0 1 {name=l16 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -360 -140 3 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -140 3 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -100 -340 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 80 10 0 0 {name=l20 sig_type=std_logic lab=sa_n}
C {devices/lab_wire.sym} 80 -30 0 0 {name=l21 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 860 -580 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -420 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 90 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -580 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -580 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1330 -500 0 0 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 210 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1330 10 0 0 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_wire.sym} 920 -500 0 0 {name=l45 sig_type=std_logic lab=set_n}
C {devices/lab_wire.sym} 920 10 0 0 {name=l46 sig_type=std_logic lab=reset_n}
C {devices/lab_wire.sym} 1220 -360 3 0 {name=l48 sig_type=std_logic lab=mid_q}
C {devices/lab_wire.sym} 1220 150 3 0 {name=l50 sig_type=std_logic lab=mid_qb}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 410 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 570 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 410 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 570 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 410 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 570 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 490 0 1 {name=l64 sig_type=std_logic lab=clkb}
C {devices/lab_wire.sym} -460 490 0 0 {name=l65 sig_type=std_logic lab=clk1}
C {devices/lab_wire.sym} -160 490 0 0 {name=l66 sig_type=std_logic lab=clk2}
C {devices/lab_wire.sym} 210 490 0 0 {name=l67 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -620 330 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -280 -220 0 0 {name=l25 sig_type=std_logic lab=x_inp}
C {devices/lab_wire.sym} 280 -220 0 0 {name=l26 sig_type=std_logic lab=x_inn}
