v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -1160 -880 0 0 0.6 0.6 {}
T {unit of the 1:4 PMOS mirror} -1060 -676 0 0 0.2 0.2 {}
T {wide top holds the lower VDS near 2.5 Ut} -1060 -556 0 0 0.2 0.2 {}
T {unit of the 1:4 PMOS mirror} -700 -676 0 0 0.2 0.2 {}
T {wide top holds the lower VDS near 2.5 Ut} -700 -556 0 0 0.2 0.2 {}
T {PMOS GATE BIAS} -380 -880 0 0 0.6 0.6 {}
T {units set the gp time constant} -260 -556 0 0 0.2 0.2 {}
T {shorts gp to ibias_main during start} 60 -556 0 0 0.2 0.2 {}
T {INPUT} -40 -260 0 0 0.6 0.6 {}
T {unit of Cin, 20 times Cf} 150 -190 0 0 0.2 0.2 {}
T {couples the signal
to the PMOS gate} 375 -368 0 0 0.2 0.2 {}
T {FEEDBACK} 480 -560 0 0 0.6 0.6 {}
T {unit feedback capacitor} 555 -340 0 0 0.2 0.2 {}
T {shorts gn to amp_out during start} 800 -356 0 0 0.2 0.2 {}
T {L centres the high-pass corner} 1080 -356 0 0 0.2 0.2 {}
T {MAIN STAGE} 1160 -880 0 0 0.6 0.6 {}
T {repeated unit, weak inversion} 1280 -676 0 0 0.2 0.2 {}
T {self-cascode raises output resistance} 1280 -556 0 0 0.2 0.2 {}
T {self-cascode, gate at the quiescent level} 1280 -226 0 0 0.2 0.2 {}
T {weak inversion, sets output level} 1280 -106 0 0 0.2 0.2 {}
T {REPLICA} 1660 -880 0 0 0.6 0.6 {}
T {repeated unit, weak inversion} 1780 -676 0 0 0.2 0.2 {}
T {self-cascode raises output resistance} 1780 -556 0 0 0.2 0.2 {}
T {self-cascode, gate at the quiescent level} 1780 -226 0 0 0.2 0.2 {}
T {weak inversion, sets output level} 1780 -106 0 0 0.2 0.2 {}
T {PSEUDO-RESISTOR CONTROL} -1360 0 0 0 0.6 0.6 {}
T {takes the picoampere current} -1040 224 0 1 0.2 0.2 {}
T {feeds the NMOS replica} -660 224 0 0 0.2 0.2 {}
T {feeds the NMOS mirror} -310 224 0 0 0.2 0.2 {}
T {replica of MRP, source at ibias_main} -60 224 0 0 0.2 0.2 {}
T {replica of MRF, source at ref} -660 444 0 0 0.2 0.2 {}
T {NMOS mirror diode} -310 504 0 0 0.2 0.2 {}
T {sinks the PMOS replica current} -60 384 0 0 0.2 0.2 {}
T {opens the pull-down after start} -1100 364 0 0 0.2 0.2 {}
T {limits the pull-down to a few nA} -1100 484 0 0 0.2 0.2 {}
T {START-UP TIMER} 400 0 0 0 0.6 0.6 {}
T {series unit, sets the timer current} 540 224 0 0 0.2 0.2 {}
T {series unit, sets the timer current} 540 344 0 0 0.2 0.2 {}
T {timer capacitor unit} 755 528 0 0 0.2 0.2 {}
T {strong pull-up sets a high threshold} 1100 384 0 0 0.2 0.2 {}
T {weak pull-down limits the crowbar current} 1100 504 0 0 0.2 0.2 {}
T {second inverter gives a clean edge} 1460 384 0 0 0.2 0.2 {}
T {second inverter gives a clean edge} 1460 504 0 0 0.2 0.2 {}
N -1080 -700 -980 -700 {lab=vdd}
N -1080 -580 -980 -580 {lab=vdd}
N -1080 -760 -1080 -730 {lab=vdd}
N -1080 -670 -1080 -640 {lab=xbr}
N -1080 -640 -1080 -610 {lab=xbr}
N -1120 -700 -1140 -700 {lab=ibias_replica}
N -1140 -700 -1140 -580 {lab=ibias_replica}
N -1140 -580 -1140 -500 {lab=ibias_replica}
N -1120 -580 -1140 -580 {lab=ibias_replica}
N -1080 -550 -1080 -500 {lab=ibias_replica}
N -1360 -500 -1140 -500 {lab=ibias_replica}
N -1140 -500 -1080 -500 {lab=ibias_replica}
N -720 -700 -620 -700 {lab=vdd}
N -720 -580 -620 -580 {lab=vdd}
N -720 -760 -720 -730 {lab=vdd}
N -720 -670 -720 -640 {lab=xb}
N -720 -640 -720 -610 {lab=xb}
N -760 -700 -780 -700 {lab=ibias_main}
N -780 -700 -780 -580 {lab=ibias_main}
N -780 -580 -780 -450 {lab=ibias_main}
N -760 -580 -780 -580 {lab=ibias_main}
N -720 -550 -720 -450 {lab=ibias_main}
N -1360 -450 -780 -450 {lab=ibias_main}
N -780 -450 -720 -450 {lab=ibias_main}
N -280 -580 -180 -580 {lab=vdd}
N 40 -580 140 -580 {lab=vdd}
N -720 -450 -280 -450 {lab=ibias_main}
N -280 -450 40 -450 {lab=ibias_main}
N -280 -550 -280 -450 {lab=ibias_main}
N 40 -550 40 -450 {lab=ibias_main}
N -280 -610 -280 -700 {lab=gp}
N 40 -610 40 -700 {lab=gp}
N -1360 -130 70 -130 {lab=amp_in}
N -280 -700 40 -700 {lab=gp}
N 40 -700 360 -700 {lab=gp}
N 360 -700 1220 -700 {lab=gp}
N 360 -700 360 -450 {lab=gp}
N 360 -390 360 -130 {lab=gn}
N 130 -130 360 -130 {lab=gn}
N 360 -130 480 -130 {lab=gn}
N 480 -130 1220 -130 {lab=gn}
N 780 -380 880 -380 {lab=vss}
N 1060 -380 1160 -380 {lab=vss}
N 540 -410 540 -460 {lab=amp_out}
N 540 -460 780 -460 {lab=amp_out}
N 780 -460 1060 -460 {lab=amp_out}
N 1060 -460 1260 -460 {lab=amp_out}
N 780 -410 780 -460 {lab=amp_out}
N 1060 -410 1060 -460 {lab=amp_out}
N 540 -350 540 -300 {lab=gn}
N 540 -300 780 -300 {lab=gn}
N 780 -300 1060 -300 {lab=gn}
N 780 -350 780 -300 {lab=gn}
N 1060 -350 1060 -300 {lab=gn}
N 480 -130 480 -300 {lab=gn}
N 480 -300 540 -300 {lab=gn}
N 1260 -700 1360 -700 {lab=vdd}
N 1260 -580 1360 -580 {lab=vdd}
N 1260 -250 1360 -250 {lab=vss}
N 1260 -130 1360 -130 {lab=vss}
N 1260 -760 1260 -730 {lab=vdd}
N 1260 -670 1260 -640 {lab=xp}
N 1260 -640 1260 -610 {lab=xp}
N 1260 -550 1260 -460 {lab=amp_out}
N 1260 -460 1260 -420 {lab=amp_out}
N 1260 -420 1260 -280 {lab=amp_out}
N 1260 -420 1560 -420 {lab=amp_out}
N 1260 -220 1260 -190 {lab=zn}
N 1260 -190 1260 -160 {lab=zn}
N 1260 -100 1260 -40 {lab=vss}
N 1760 -700 1860 -700 {lab=vdd}
N 1760 -580 1860 -580 {lab=vdd}
N 1760 -250 1860 -250 {lab=vss}
N 1760 -130 1860 -130 {lab=vss}
N 1760 -760 1760 -730 {lab=vdd}
N 1760 -670 1760 -640 {lab=xr}
N 1760 -640 1760 -610 {lab=xr}
N 1720 -700 1700 -700 {lab=ibias_replica}
N 1700 -700 1700 -580 {lab=ibias_replica}
N 1700 -580 1720 -580 {lab=ibias_replica}
N 1760 -550 1760 -420 {lab=ref}
N 1760 -420 1760 -340 {lab=ref}
N 1760 -340 1760 -280 {lab=ref}
N 1760 -420 2060 -420 {lab=ref}
N 1760 -340 1700 -340 {lab=ref}
N 1700 -340 1700 -250 {lab=ref}
N 1700 -250 1700 -130 {lab=ref}
N 1700 -130 1720 -130 {lab=ref}
N 1700 -250 1720 -250 {lab=ref}
N 1760 -220 1760 -190 {lab=zr}
N 1760 -190 1760 -160 {lab=zr}
N 1760 -100 1760 -40 {lab=vss}
N -1360 -760 -1080 -760 {lab=vdd}
N -1080 -760 -720 -760 {lab=vdd}
N -720 -760 1260 -760 {lab=vdd}
N 1260 -760 1760 -760 {lab=vdd}
N 1260 -40 1760 -40 {lab=vss}
N -1020 200 -1120 200 {lab=vdd}
N -680 200 -580 200 {lab=vdd}
N -330 200 -230 200 {lab=vdd}
N -80 200 20 200 {lab=vdd}
N -680 420 -580 420 {lab=vss}
N -330 480 -230 480 {lab=vss}
N -80 360 20 360 {lab=vss}
N -1120 340 -1020 340 {lab=vss}
N -1120 460 -1020 460 {lab=vss}
N -1020 170 -1020 140 {lab=vdd}
N -680 170 -680 140 {lab=vdd}
N -330 170 -330 140 {lab=vdd}
N -1020 230 -1020 260 {lab=ibias_feedback}
N -1360 260 -1120 260 {lab=ibias_feedback}
N -1120 260 -1020 260 {lab=ibias_feedback}
N -1020 260 -960 260 {lab=ibias_feedback}
N -960 260 -960 200 {lab=ibias_feedback}
N -980 200 -960 200 {lab=ibias_feedback}
N -960 200 -920 200 {lab=ibias_feedback}
N -920 200 -720 200 {lab=ibias_feedback}
N -920 200 -920 100 {lab=ibias_feedback}
N -920 100 -390 100 {lab=ibias_feedback}
N -390 100 -390 200 {lab=ibias_feedback}
N -390 200 -370 200 {lab=ibias_feedback}
N -680 230 -680 300 {lab=vctln}
N -680 300 -680 360 {lab=vctln}
N -680 360 -680 390 {lab=vctln}
N -720 420 -740 420 {lab=vctln}
N -740 420 -740 360 {lab=vctln}
N -740 360 -680 360 {lab=vctln}
N -680 450 -680 480 {lab=ref}
N -330 230 -330 280 {lab=nfb}
N -330 280 -330 360 {lab=nfb}
N -330 360 -330 420 {lab=nfb}
N -330 420 -330 450 {lab=nfb}
N -370 480 -390 480 {lab=nfb}
N -390 480 -390 420 {lab=nfb}
N -390 420 -330 420 {lab=nfb}
N -330 360 -120 360 {lab=nfb}
N -330 510 -330 640 {lab=vss}
N -80 170 -80 140 {lab=ibias_main}
N -120 200 -140 200 {lab=vctlp}
N -140 200 -140 260 {lab=vctlp}
N -140 260 -80 260 {lab=vctlp}
N -80 230 -80 260 {lab=vctlp}
N -80 260 -80 300 {lab=vctlp}
N -80 300 -80 330 {lab=vctlp}
N -80 390 -80 640 {lab=vss}
N -1120 260 -1120 310 {lab=ibias_feedback}
N -1120 370 -1120 400 {lab=sb}
N -1120 400 -1120 430 {lab=sb}
N -1120 490 -1120 640 {lab=vss}
N 520 200 620 200 {lab=vdd}
N 520 320 620 320 {lab=vdd}
N 520 170 520 140 {lab=vdd}
N 480 200 460 200 {lab=ibias_main}
N 460 200 460 320 {lab=ibias_main}
N 460 320 480 320 {lab=ibias_main}
N 520 230 520 260 {lab=tm1}
N 520 260 520 290 {lab=tm1}
N 520 350 520 420 {lab=por}
N 520 420 740 420 {lab=por}
N 740 420 1020 420 {lab=por}
N 740 420 740 450 {lab=por}
N 740 510 740 640 {lab=vss}
N 1080 360 1180 360 {lab=vdd}
N 1080 480 1180 480 {lab=vss}
N 1440 360 1540 360 {lab=vdd}
N 1440 480 1540 480 {lab=vss}
N 1040 360 1020 360 {lab=por}
N 1020 360 1020 420 {lab=por}
N 1020 420 1020 480 {lab=por}
N 1020 480 1040 480 {lab=por}
N 1080 390 1080 420 {lab=start}
N 1080 420 1080 450 {lab=start}
N 1080 420 1380 420 {lab=start}
N 1400 360 1380 360 {lab=start}
N 1380 360 1380 420 {lab=start}
N 1380 420 1380 480 {lab=start}
N 1380 480 1400 480 {lab=start}
N 1440 390 1440 420 {lab=startb}
N 1440 420 1440 450 {lab=startb}
N 1440 420 1760 420 {lab=startb}
N 1080 330 1080 300 {lab=vdd}
N 1440 330 1440 300 {lab=vdd}
N 1080 510 1080 640 {lab=vss}
N 1440 510 1440 640 {lab=vss}
N -1360 640 -1120 640 {lab=vss}
N -1120 640 -330 640 {lab=vss}
N -330 640 -80 640 {lab=vss}
N -80 640 740 640 {lab=vss}
N 740 640 1080 640 {lab=vss}
N 1080 640 1440 640 {lab=vss}
C {devices/ipin.sym} -1360 -130 0 0 {name=p1 lab=amp_in}
C {devices/opin.sym} 1560 -420 0 0 {name=p2 lab=amp_out}
C {devices/opin.sym} 2060 -420 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -1360 -450 0 0 {name=p4 lab=ibias_main}
C {devices/ipin.sym} -1360 -500 0 0 {name=p5 lab=ibias_replica}
C {devices/ipin.sym} -1360 260 0 0 {name=p6 lab=ibias_feedback}
C {devices/iopin.sym} -1360 -760 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -1360 640 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -700 0 0 {name=MPDR1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -700 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -580 0 0 {name=MPDR2 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -580 0 1 {name=l2 lab=vdd}
C {devices/lab_wire.sym} -1080 -640 0 0 {name=l3 lab=xbr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 -700 0 0 {name=MPD1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -620 -700 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 -580 0 0 {name=MPD2 L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -620 -580 0 1 {name=l6 lab=vdd}
C {devices/lab_wire.sym} -720 -640 0 0 {name=l7 lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} -300 -580 0 0 {name=MRP[6:1] L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -580 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -580 2 1 {name=MSW L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -580 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -320 -580 0 0 {name=l11 lab=vctlp}
C {devices/lab_pin.sym} 0 -580 0 0 {name=l12 lab=startb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -130 1 0 {name=CIN[20:1] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -420 0 0 {name=CC[8:1] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 700 -700 0 0 {name=l13 lab=gp}
C {devices/lab_wire.sym} 800 -130 0 0 {name=l15 lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -380 2 1 {name=CF model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -380 0 0 {name=MSF L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -380 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -380 2 1 {name=MRF L=1.7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 -380 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l18 lab=start}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l19 lab=vctln}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -700 0 0 {name=MP1[4:1] L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -700 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -580 0 0 {name=MP2[4:1] L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -580 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -250 0 0 {name=MN2 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -250 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -130 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l23 lab=vss}
C {devices/lab_wire.sym} 1260 -640 0 0 {name=l24 lab=xp}
C {devices/lab_wire.sym} 1260 -190 0 0 {name=l26 lab=zn}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=l27 lab=ibias_main}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l28 lab=ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -700 0 0 {name=MPR1[4:1] L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 -700 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -580 0 0 {name=MPR2[4:1] L=0.7 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 -580 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -250 0 0 {name=MNR2 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 -250 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -130 0 0 {name=MNR1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 -130 0 1 {name=l32 lab=vss}
C {devices/lab_wire.sym} 1760 -640 0 0 {name=l33 lab=xr}
C {devices/lab_pin.sym} 1700 -700 0 0 {name=l35 lab=ibias_replica}
C {devices/lab_wire.sym} 1760 -190 0 0 {name=l36 lab=zr}
C {devices/lab_pin.sym} 1760 -40 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 200 0 1 {name=MQF L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1120 200 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -700 200 0 0 {name=MQS L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 200 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -350 200 0 0 {name=MQT L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 200 0 0 {name=MQP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 420 0 0 {name=MQN[5:1] L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 420 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -350 480 0 0 {name=MQM L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 480 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 360 0 0 {name=MQK L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 360 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1140 340 0 0 {name=MSB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1020 340 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1140 460 0 0 {name=MSL L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1020 460 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} -1020 140 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -680 140 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} -330 140 0 0 {name=l49 lab=vdd}
C {devices/lab_wire.sym} -680 300 0 0 {name=l50 lab=vctln}
C {devices/lab_pin.sym} -680 480 0 0 {name=l52 lab=ref}
C {devices/lab_wire.sym} -330 280 0 0 {name=l53 lab=nfb}
C {devices/lab_pin.sym} -80 140 0 0 {name=l55 lab=ibias_main}
C {devices/lab_wire.sym} -80 300 0 0 {name=l56 lab=vctlp}
C {devices/lab_pin.sym} -1160 340 0 0 {name=l58 lab=start}
C {devices/lab_wire.sym} -1120 400 0 0 {name=l59 lab=sb}
C {devices/lab_pin.sym} -1160 460 0 0 {name=l61 lab=ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MST1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 200 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 320 0 0 {name=MST2 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 320 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 520 140 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 460 200 0 0 {name=l65 lab=ibias_main}
C {devices/lab_wire.sym} 520 260 0 0 {name=l66 lab=tm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 480 0 0 {name=CT[10:1] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 640 420 0 0 {name=l68 lab=por}
C {sky130_fd_pr/pfet_01v8.sym} 1060 360 0 0 {name=MIP L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 360 0 1 {name=l69 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 480 0 0 {name=MIN L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 480 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 360 0 0 {name=MIQ L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 360 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 480 0 0 {name=MIM L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 480 0 1 {name=l72 lab=vss}
C {devices/lab_wire.sym} 1180 420 0 0 {name=l73 lab=start}
C {devices/lab_pin.sym} 1760 420 0 1 {name=l74 lab=startb}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l76 lab=vdd}
