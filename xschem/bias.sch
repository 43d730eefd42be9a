v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -420 -100 -300 -100 {lab=vdd}
N -300 -100 100 -100 {lab=vdd}
N 100 -100 300 -100 {lab=vdd}
N 300 -100 900 -100 {lab=vdd}
N 900 -100 1100 -100 {lab=vdd}
N 1100 -100 1420 -100 {lab=vdd}
N 1420 -100 1580 -100 {lab=vdd}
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
N -420 400 -300 400 {lab=vss}
N -300 400 -150 400 {lab=vss}
N -150 400 100 400 {lab=vss}
N 100 400 300 400 {lab=vss}
N 300 400 1100 400 {lab=vss}
N -300 230 -300 400 {lab=vss}
N -150 230 -150 400 {lab=vss}
N 100 230 100 400 {lab=vss}
N 300 360 300 400 {lab=vss}
N 1100 30 1100 80 {lab=vrep}
N 1100 80 1100 120 {lab=vrep}
N 1100 120 1100 170 {lab=vrep}
N 1060 200 1060 120 {lab=vrep}
N 1060 120 1100 120 {lab=vrep}
N 1100 230 1100 250 {lab=rv}
N 1100 250 1100 270 {lab=rv}
N 1100 330 1100 400 {lab=vss}
N 900 30 900 80 {lab=ib_ota}
N 1420 -30 1420 -100 {lab=vdd}
N 1580 -30 1580 -100 {lab=vdd}
N 1460 0 1540 0 {lab=bd}
N 1460 0 1460 60 {lab=bd}
N 1460 60 1420 60 {lab=bd}
N 1420 30 1420 60 {lab=bd}
N 1420 60 1420 120 {lab=bd}
N 1420 120 1420 170 {lab=bd}
N 1100 120 1340 120 {lab=vrep}
N 1340 120 1340 200 {lab=vrep}
N 1340 200 1380 200 {lab=vrep}
N 1580 30 1580 120 {lab=vcmi}
N 1580 120 1580 170 {lab=vcmi}
N 1620 200 1620 120 {lab=vcmi}
N 1620 120 1580 120 {lab=vcmi}
N 1620 120 1760 120 {lab=vcmi}
N 1760 120 1840 120 {lab=vcmi}
N 1420 230 1420 280 {lab=bt}
N 1420 280 1500 280 {lab=bt}
N 1500 280 1580 280 {lab=bt}
N 1580 280 1580 230 {lab=bt}
N 1500 280 1500 310 {lab=bt}
N 1500 310 1500 340 {lab=bt}
N 1320 410 1320 340 {lab=bt}
N 1320 470 1320 520 {lab=vss}
N 1440 410 1440 340 {lab=bt}
N 1440 470 1440 520 {lab=vss}
N 1560 410 1560 340 {lab=bt}
N 1560 470 1560 520 {lab=vss}
N 1680 410 1680 340 {lab=bt}
N 1680 470 1680 520 {lab=vss}
N 1320 340 1440 340 {lab=bt}
N 1440 340 1500 340 {lab=bt}
N 1500 340 1560 340 {lab=bt}
N 1560 340 1680 340 {lab=bt}
N 1320 520 1440 520 {lab=vss}
N 1440 520 1560 520 {lab=vss}
N 1560 520 1680 520 {lab=vss}
N 1760 120 1760 170 {lab=vcmi}
N 1760 230 1760 260 {lab=vss}
C {iopin.sym} -420 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -420 400 0 1 {name=p2 lab=vss}
C {opin.sym} 900 80 0 0 {name=p3 lab=ib_ota}
C {opin.sym} 1840 120 0 0 {name=p4 lab=vcmi}
C {ipin.sym} -420 500 0 0 {name=p5 lab=slow}
T {constant-gm bias with start-up, vcmi replica and buffer} -400 -260 0 0 0.25 0.25 {}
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
T {start-up pull-up, about 1 uA} -290 45 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/res_high_po.sym} 300 330 0 0 {name=R1 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {sets 10 uA, about 7 kohm} 320 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 200 0 0 {name=MSN L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -170 200 0 0 {name=MST L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 100 0 0 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} -340 200 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} -300 200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {sinks 2.5 uA once biased} -420 250 0 0 0.15 0.15 {}
T {start-up pull-down on pb} -130 250 0 0 0.15 0.15 {}
T {Start-up} -330 -160 0 0 0.2 0.2 {}
T {Constant-gm core} 60 -160 0 0 0.2 0.2 {}
T {Output mirror and vcmi replica} 860 -160 0 0 0.2 0.2 {}
T {Unity-gain buffer} 1360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MV L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 80 0 1 {name=l23 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1100 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 300 0 0 {name=RV W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 250 0 1 {name=l25 sig_type=std_logic lab=rv}
C {lab_pin.sym} 1080 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {input-pair Vgs replica} 1130 135 0 0 0.15 0.15 {}
T {tail allowance, about 0.45 V} 1200 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 1 {name=MBD L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MBO L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 120 0 0 {name=l29 sig_type=std_logic lab=bd}
T {mirror load, pole near 500 MHz} 1280 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MBP L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 1 {name=MBN L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {buffer pair, vrep input} 1260 250 0 0 0.15 0.15 {}
T {buffer pair, unity feedback} 1600 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 310 0 1 {name=l32 sig_type=std_logic lab=bt}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MBT1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 440 0 0 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 440 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 440 0 0 {name=MBT2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 440 0 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1440 440 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 440 0 0 {name=MBT3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 440 0 0 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1560 440 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 440 0 0 {name=MBT4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 440 0 0 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1680 440 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 520 0 0 {name=l41 sig_type=std_logic lab=vss}
T {buffer tail, four copies of M1} 1340 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 200 0 0 {name=CV model=cap_mim_m3_1 W=52 L=52 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 260 0 1 {name=l42 sig_type=std_logic lab=vss}
T {5.4 pF, dominant pole: the top plates kick vcmi at the start of phase 1 and the output common mode follows} 1700 290 0 0 0.15 0.15 {}
