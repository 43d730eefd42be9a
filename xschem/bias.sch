v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -100 -300 -100 {lab=vdd}
N -300 -100 100 -100 {lab=vdd}
N 100 -100 300 -100 {lab=vdd}
N 300 -100 900 -100 {lab=vdd}
N 900 -100 1100 -100 {lab=vdd}
N 1100 -100 1620 -100 {lab=vdd}
N 1620 -100 1780 -100 {lab=vdd}
N -300 -30 -300 -100 {lab=vdd}
N 100 -30 100 -100 {lab=vdd}
N 300 -30 300 -100 {lab=vdd}
N 900 -30 900 -100 {lab=vdd}
N 1100 -30 1100 -100 {lab=vdd}
N -150 -60 60 -60 {lab=pb}
N 60 -60 260 -60 {lab=pb}
N 260 -60 860 -60 {lab=pb}
N 860 -60 1060 -60 {lab=pb}
N 60 0 60 -60 {lab=pb}
N 260 0 260 -60 {lab=pb}
N 860 0 860 -60 {lab=pb}
N 1060 0 1060 -60 {lab=pb}
N 260 0 260 50 {lab=pb}
N 260 50 300 50 {lab=pb}
N 100 30 100 100 {lab=nb}
N 100 100 100 140 {lab=nb}
N 100 140 100 170 {lab=nb}
N 60 200 60 140 {lab=nb}
N 60 140 100 140 {lab=nb}
N 300 230 300 260 {lab=s}
N 420 170 420 140 {lab=pb}
N 420 230 420 260 {lab=s}
N 540 170 540 140 {lab=pb}
N 540 230 540 260 {lab=s}
N 660 170 660 140 {lab=pb}
N 660 230 660 260 {lab=s}
N 300 30 300 50 {lab=pb}
N 300 50 300 140 {lab=pb}
N 300 140 300 170 {lab=pb}
N 300 140 420 140 {lab=pb}
N 420 140 540 140 {lab=pb}
N 540 140 660 140 {lab=pb}
N 260 200 230 200 {lab=nb}
N 230 200 230 140 {lab=nb}
N 230 140 100 140 {lab=nb}
N 300 260 420 260 {lab=s}
N 420 260 480 260 {lab=s}
N 480 260 540 260 {lab=s}
N 540 260 660 260 {lab=s}
N 300 260 300 300 {lab=s}
N -300 30 -300 100 {lab=st}
N -300 100 -300 170 {lab=st}
N -300 100 -210 100 {lab=st}
N -210 100 -210 200 {lab=st}
N -210 200 -190 200 {lab=st}
N -150 170 -150 -60 {lab=pb}
N -1000 600 -300 600 {lab=vss}
N -300 600 -150 600 {lab=vss}
N -150 600 100 600 {lab=vss}
N 100 600 300 600 {lab=vss}
N 300 600 440 600 {lab=vss}
N 440 600 1100 600 {lab=vss}
N 1100 600 1240 600 {lab=vss}
N -300 230 -300 600 {lab=vss}
N -150 230 -150 600 {lab=vss}
N 100 230 100 600 {lab=vss}
N 300 360 300 375 {lab=rb}
N 300 375 300 390 {lab=rb}
N 300 375 440 375 {lab=rb}
N 440 375 440 420 {lab=rb}
N 300 450 300 480 {lab=r2}
N 300 540 300 600 {lab=vss}
N 440 480 440 600 {lab=vss}
N 1100 30 1100 80 {lab=vrep}
N 1100 80 1100 120 {lab=vrep}
N 1100 120 1100 170 {lab=vrep}
N 1060 200 1060 120 {lab=vrep}
N 1060 120 1100 120 {lab=vrep}
N 1100 230 1100 250 {lab=rv}
N 1100 250 1100 270 {lab=rv}
N 1100 330 1100 360 {lab=rvf}
N 1100 420 1100 600 {lab=vss}
N 900 30 900 80 {lab=ib_ota}
N 1620 -30 1620 -100 {lab=vdd}
N 1780 -30 1780 -100 {lab=vdd}
N 1660 0 1740 0 {lab=bd}
N 1660 0 1660 60 {lab=bd}
N 1660 60 1620 60 {lab=bd}
N 1620 30 1620 60 {lab=bd}
N 1620 60 1620 120 {lab=bd}
N 1620 120 1620 170 {lab=bd}
N 1100 120 1200 120 {lab=vrep}
N 1200 120 1240 120 {lab=vrep}
N 1240 120 1540 120 {lab=vrep}
N 1540 120 1540 200 {lab=vrep}
N 1540 200 1580 200 {lab=vrep}
N 1780 30 1780 120 {lab=vcmi}
N 1780 120 1780 170 {lab=vcmi}
N 1820 200 1820 120 {lab=vcmi}
N 1820 120 1780 120 {lab=vcmi}
N 1820 120 1960 120 {lab=vcmi}
N 1960 120 2040 120 {lab=vcmi}
N 1620 230 1620 280 {lab=bt}
N 1620 280 1700 280 {lab=bt}
N 1700 280 1780 280 {lab=bt}
N 1780 280 1780 230 {lab=bt}
N 1700 280 1700 310 {lab=bt}
N 1700 310 1700 340 {lab=bt}
N 1520 410 1520 340 {lab=bt}
N 1520 470 1520 520 {lab=vss}
N 1640 410 1640 340 {lab=bt}
N 1640 470 1640 520 {lab=vss}
N 1760 410 1760 340 {lab=bt}
N 1760 470 1760 520 {lab=vss}
N 1880 410 1880 340 {lab=bt}
N 1880 470 1880 520 {lab=vss}
N 1520 340 1640 340 {lab=bt}
N 1640 340 1700 340 {lab=bt}
N 1700 340 1760 340 {lab=bt}
N 1760 340 1880 340 {lab=bt}
N 1520 520 1640 520 {lab=vss}
N 1640 520 1760 520 {lab=vss}
N 1760 520 1880 520 {lab=vss}
N 1960 120 1960 170 {lab=vcmi}
N 1960 230 1960 260 {lab=vss}
C {iopin.sym} -1000 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 600 0 1 {name=p2 lab=vss}
C {opin.sym} 900 80 0 0 {name=p3 lab=ib_ota}
C {opin.sym} 2040 120 0 0 {name=p4 lab=vcmi}
C {ipin.sym} -1000 750 0 0 {name=p5 lab=slow}
T {constant-gm bias with start-up, vcmi replica and buffer, fast and slow modes} -980 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 0 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=M5 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -320 0 0 0 {name=MSP L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 -60 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} -340 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {start-up pull-up, 0.8 to 1.5 uA} -290 45 0 0 0.15 0.15 {}
T {mirror, 10 uA} 120 -40 0 0 0.15 0.15 {}
T {mirror diode, L 1 for matching} 320 -40 0 0 0.15 0.15 {}
T {ota reference, 10 uA} 920 -40 0 0 0.15 0.15 {}
T {replica feed, 10 uA} 1120 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 200 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 100 0 1 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 100 200 0 1 {name=l9 sig_type=std_logic lab=vss}
T {unit diode} 120 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=M2A L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 200 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2B L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 200 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l12 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M2C L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l14 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M2D L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 260 0 1 {name=l17 sig_type=std_logic lab=s}
T {K = 4, four units} 440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 330 0 0 {name=R1 W=1 L=20.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {fast mode: sets 10 uA, about 7 kohm,} 470 318 0 0 0.15 0.15 {}
T {0.07 um short for the MSW on-resistance} 470 334 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 200 0 0 {name=MSN L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -170 200 0 0 {name=MST L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 100 0 0 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} -340 200 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} -300 200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {fast-mode sink, a quarter of M1} -440 250 0 0 0.15 0.15 {}
T {start-up pull-down on pb} -130 250 0 0 0.15 0.15 {}
T {Start-up} -900 -160 0 0 0.2 0.2 {}
T {Constant-gm core} 60 -160 0 0 0.2 0.2 {}
T {Output mirror and vcmi replica} 860 -160 0 0 0.2 0.2 {}
T {Unity-gain buffer} 1560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MV L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 80 0 1 {name=l23 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1100 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 300 0 0 {name=RV W=0.35 L=23.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 250 0 1 {name=l25 sig_type=std_logic lab=rv}
C {lab_pin.sym} 1080 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {input-pair Vgs replica} 1130 135 0 0 0.15 0.15 {}
T {fast tail allowance, 0.2 V, 0.15 um short for MRF} 1120 326 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 1 {name=MBD L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MBO L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 120 0 0 {name=l29 sig_type=std_logic lab=bd}
T {mirror load, pole near 500 MHz} 1480 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MBP L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 1 {name=MBN L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {buffer pair, vrep input} 1460 250 0 0 0.15 0.15 {}
T {buffer pair, unity feedback} 1800 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 310 0 1 {name=l32 sig_type=std_logic lab=bt}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=MBT1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 440 0 0 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1520 440 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 440 0 0 {name=MBT2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 440 0 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1640 440 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 440 0 0 {name=MBT3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 440 0 0 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1760 440 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 440 0 0 {name=MBT4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 440 0 0 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1880 440 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 520 0 0 {name=l41 sig_type=std_logic lab=vss}
T {buffer tail, four copies of M1} 1540 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 200 0 0 {name=CV model=cap_mim_m3_1 W=52 L=52 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 260 0 1 {name=l42 sig_type=std_logic lab=vss}
T {5.4 pF, dominant pole: the top plates kick vcmi at the start of phase 1 and the output common mode follows} 1900 290 0 0 0.15 0.15 {}
N -1000 750 -900 750 {lab=slow}
N -900 700 -900 750 {lab=slow}
N -900 750 -900 800 {lab=slow}
N -860 730 -860 750 {lab=slow_n}
N -860 750 -860 770 {lab=slow_n}
N -860 750 -780 750 {lab=slow_n}
C {sky130_fd_pr/pfet_01v8.sym} -880 700 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -860 670 0 1 {name=ls1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -860 700 0 1 {name=ls2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -880 800 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -860 830 0 1 {name=ls3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -860 800 0 1 {name=ls4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 750 0 1 {name=ls5 sig_type=std_logic lab=slow_n}
T {Mode select} -980 640 0 0 0.2 0.2 {}
T {static, so minimum size} -840 790 0 0 0.15 0.15 {}
N -300 100 -500 100 {lab=st}
N -500 100 -500 340 {lab=st}
N -740 340 -620 340 {lab=st}
N -620 340 -500 340 {lab=st}
N -500 340 -380 340 {lab=st}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -760 400 0 0 {name=MSNS1 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -740 370 -740 340 {lab=st}
C {lab_pin.sym} -740 430 0 1 {name=ls6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 400 0 1 {name=ls7 sig_type=std_logic lab=vss}
N -780 400 -780 450 {lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 400 0 0 {name=MSNS2 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -620 370 -620 340 {lab=st}
C {lab_pin.sym} -620 430 0 1 {name=ls8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 400 0 1 {name=ls9 sig_type=std_logic lab=vss}
N -660 400 -660 450 {lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -520 400 0 0 {name=MSNS3 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -500 370 -500 340 {lab=st}
C {lab_pin.sym} -500 430 0 1 {name=ls10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 400 0 1 {name=ls11 sig_type=std_logic lab=vss}
N -540 400 -540 450 {lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 400 0 0 {name=MSNS4 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -380 370 -380 340 {lab=st}
C {lab_pin.sym} -380 430 0 1 {name=ls12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 400 0 1 {name=ls13 sig_type=std_logic lab=vss}
N -420 400 -420 450 {lab=ng}
N -940 410 -940 450 {lab=ng}
N -940 450 -940 470 {lab=ng}
N -940 450 -780 450 {lab=ng}
N -780 450 -660 450 {lab=ng}
N -660 450 -540 450 {lab=ng}
N -540 450 -420 450 {lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} -960 380 0 0 {name=MGN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 350 0 1 {name=ls14 sig_type=std_logic lab=nb}
C {lab_pin.sym} -980 380 0 0 {name=ls15 sig_type=std_logic lab=slow}
C {lab_pin.sym} -940 380 0 1 {name=ls16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -960 500 0 0 {name=MGD L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 530 0 1 {name=ls17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 500 0 0 {name=ls18 sig_type=std_logic lab=slow_n}
C {lab_pin.sym} -940 500 0 1 {name=ls19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 450 0 1 {name=ls20 sig_type=std_logic lab=ng}
T {passes nb in the slow mode, gate load only} -930 330 0 0 0.15 0.15 {}
T {holds the sink off in the fast mode, minimum} -930 540 0 0 0.15 0.15 {}
T {slow-mode sink, lvt for strength on a small nb load:} -760 480 0 0 0.15 0.15 {}
T {15 to 50 times the pull-up at 65 nA, 0.7 pF of gate} -760 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 420 0 0 {name=RS1 W=0.35 L=360 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 420 0 0 {name=ls21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 510 0 0 {name=RS2 W=0.35 L=360 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 510 0 0 {name=ls22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 480 0 0 {name=ls23 sig_type=std_logic lab=r2}
C {sky130_fd_pr/nfet_01v8.sym} 420 450 0 0 {name=MSW L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=ls24 sig_type=std_logic lab=slow_n}
C {lab_pin.sym} 440 450 0 1 {name=ls25 sig_type=std_logic lab=vss}
T {slow mode: 0.72 Mohm sets 65 nA, n Vt ln 4 / R} 460 540 0 0 0.15 0.15 {}
T {shorts RS1 and RS2 in the fast mode, about 10 ohm} 460 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 390 0 0 {name=MRF L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 390 0 0 {name=ls26 sig_type=std_logic lab=slow_n}
C {lab_pin.sym} 1100 390 0 1 {name=ls27 sig_type=std_logic lab=vss}
T {about 0.1 kohm against RV, off in the slow mode} 1120 428 0 0 0.15 0.15 {}
N 1200 200 1200 120 {lab=vrep}
N 1240 170 1240 120 {lab=vrep}
N 1240 230 1240 260 {lab=rvs}
N 1240 320 1240 350 {lab=rvs2}
N 1240 410 1240 440 {lab=rvs3}
N 1240 500 1240 600 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 200 0 0 {name=MVS L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 200 0 1 {name=ls28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 245 0 1 {name=ls29 sig_type=std_logic lab=rvs}
C {sky130_fd_pr/res_high_po.sym} 1240 290 0 0 {name=RVS1 W=0.35 L=1540 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 290 0 0 {name=ls30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 380 0 0 {name=RVS2 W=0.35 L=1540 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 380 0 0 {name=ls31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 470 0 0 {name=MRS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=ls32 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1240 470 0 1 {name=ls33 sig_type=std_logic lab=vss}
T {slow replica: input pair's 21 nA/um} 1260 160 0 0 0.15 0.15 {}
T {slow tail allowance, 4.3 R of the core:} 1370 290 0 0 0.15 0.15 {}
T {0.2 V at tt, PTAT, resistor corner cancels} 1370 310 0 0 0.15 0.15 {}
T {carries 65 nA, off in the fast mode} 1260 500 0 0 0.15 0.15 {}
