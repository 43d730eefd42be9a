v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_ota}
C {opin.sym} -400 120 0 0 {name=p4 lab=vcmi}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {mirror diode, L 1 for matching} -20 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {mirror, 10 uA} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M5 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {ota reference, 10 uA} 500 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {replica feed, 10 uA} 760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MSP L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=st}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {start-up pull-up, about 1 uA} 1020 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 200 0 1 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {unit diode} -20 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M2A L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 200 0 1 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 230 0 0 {name=l27 sig_type=std_logic lab=s}
C {lab_pin.sym} 280 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {K = 4, four units} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M2B L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 200 0 1 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 230 0 0 {name=l31 sig_type=std_logic lab=s}
C {lab_pin.sym} 540 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M2C L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 760 200 0 1 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 230 0 0 {name=l35 sig_type=std_logic lab=s}
C {lab_pin.sym} 800 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M2D L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 200 0 1 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 230 0 0 {name=l39 sig_type=std_logic lab=s}
C {lab_pin.sym} 1060 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l41 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 430 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 1 {name=l43 sig_type=std_logic lab=vss}
T {sets 10 uA, about 7 kohm} -20 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MSN L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l44 sig_type=std_logic lab=st}
C {lab_pin.sym} 240 400 0 1 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {sinks 2.5 uA once biased} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MST L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l48 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 400 0 1 {name=l49 sig_type=std_logic lab=st}
C {lab_pin.sym} 540 430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {start-up pull-down on pb} 500 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MV L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l52 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 760 400 0 1 {name=l53 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 800 430 0 0 {name=l54 sig_type=std_logic lab=rv}
C {lab_pin.sym} 800 400 0 0 {name=l55 sig_type=std_logic lab=vss}
T {input-pair Vgs replica} 760 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=RV W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 0 {name=l56 sig_type=std_logic lab=rv}
C {lab_pin.sym} 1040 430 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l58 sig_type=std_logic lab=vss}
T {tail allowance, about 0.45 V} 1020 445 0 0 0.15 0.15 {}
T {constant-gm bias with start-up, vcmi replica and buffer} -400 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MBT1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l500 sig_type=std_logic lab=bt}
C {lab_pin.sym} -20 800 0 1 {name=l501 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 830 0 0 {name=l502 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l503 sig_type=std_logic lab=vss}
T {buffer tail, four copies of M1} -20 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MBT2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l504 sig_type=std_logic lab=bt}
C {lab_pin.sym} 240 800 0 1 {name=l505 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 830 0 0 {name=l506 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l507 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MBT3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l508 sig_type=std_logic lab=bt}
C {lab_pin.sym} 500 800 0 1 {name=l509 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 830 0 0 {name=l510 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l511 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MBT4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l512 sig_type=std_logic lab=bt}
C {lab_pin.sym} 760 800 0 1 {name=l513 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 830 0 0 {name=l514 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l515 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MBP L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l516 sig_type=std_logic lab=bd}
C {lab_pin.sym} -20 1000 0 1 {name=l517 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 20 1030 0 0 {name=l518 sig_type=std_logic lab=bt}
C {lab_pin.sym} 20 1000 0 0 {name=l519 sig_type=std_logic lab=vss}
T {buffer pair, vrep input} -20 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MBN L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l520 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 240 1000 0 1 {name=l521 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 280 1030 0 0 {name=l522 sig_type=std_logic lab=bt}
C {lab_pin.sym} 280 1000 0 0 {name=l523 sig_type=std_logic lab=vss}
T {buffer pair, unity feedback} 240 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MBD L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l524 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1000 0 1 {name=l525 sig_type=std_logic lab=bd}
C {lab_pin.sym} 540 1030 0 0 {name=l526 sig_type=std_logic lab=bd}
C {lab_pin.sym} 540 1000 0 0 {name=l527 sig_type=std_logic lab=vdd}
T {mirror load, pole near 500 MHz} 500 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MBO L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l528 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1000 0 1 {name=l529 sig_type=std_logic lab=bd}
C {lab_pin.sym} 800 1030 0 0 {name=l530 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 800 1000 0 0 {name=l531 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1000 0 0 {name=CV model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l532 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1040 1030 0 0 {name=l533 sig_type=std_logic lab=vss}
T {1 pF, dominant pole; sets slew against the tail} 1020 1045 0 0 0.15 0.15 {}
