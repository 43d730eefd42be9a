v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=cmc}
C {opin.sym} -400 280 0 0 {name=p8 lab=cmbias}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, 10 uA from the bias cell} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT1A L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {fixed tail unit, nf 2 to match MB16} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT1B L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT1C L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT1D L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MT2A L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT2B L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MT2C L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MT2D L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 1620 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MT3A L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 1820 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l39 lab=cmc}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT3B L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 20 230 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=cmc}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MT3C L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 220 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l47 lab=cmc}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MT3D L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 420 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l51 lab=cmc}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M1 L=0.25 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=xa}
C {lab_pin.sym} 620 230 0 0 {name=l54 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l55 lab=inp}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vss}
T {input pair, lvt at gm/Id 17} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M2 L=0.25 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=xb}
C {lab_pin.sym} 820 230 0 0 {name=l58 lab=tail}
C {lab_pin.sym} 780 200 0 0 {name=l59 lab=inn}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=vss}
T {input pair, lvt at gm/Id 17} 740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MC1 L=0.3 W=48 nf=4 mult=1 ad=6.96 pd=49.16 as=10.44 ps=73.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1020 230 0 0 {name=l62 lab=xa}
C {lab_pin.sym} 980 200 0 0 {name=l63 lab=gna}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=vss}
T {nmos cascode, wide for ff headroom} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MC2 L=0.3 W=48 nf=4 mult=1 ad=6.96 pd=49.16 as=10.44 ps=73.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1220 230 0 0 {name=l66 lab=xb}
C {lab_pin.sym} 1180 200 0 0 {name=l67 lab=gnb}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vss}
T {nmos cascode, wide for ff headroom} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MC3 L=0.5 W=60 nf=4 mult=1 ad=8.7 pd=61.16 as=13.05 ps=91.74 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=ya}
C {lab_pin.sym} 1420 230 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 1380 200 0 0 {name=l71 lab=gpa}
C {lab_pin.sym} 1420 200 0 0 {name=l72 lab=vdd}
T {pmos cascode, lvt centres gpa} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MC4 L=0.5 W=60 nf=4 mult=1 ad=8.7 pd=61.16 as=13.05 ps=91.74 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l73 lab=yb}
C {lab_pin.sym} 1620 230 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 1580 200 0 0 {name=l75 lab=gpb}
C {lab_pin.sym} 1620 200 0 0 {name=l76 lab=vdd}
T {pmos cascode, lvt centres gpa} 1540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=ML1 L=1 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 230 0 0 {name=l78 lab=ya}
C {lab_pin.sym} 1780 200 0 0 {name=l79 lab=vpb}
C {lab_pin.sym} 1820 200 0 0 {name=l80 lab=vdd}
T {load, nf 1 to match MB13} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=ML2 L=1 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l82 lab=yb}
C {lab_pin.sym} -20 400 0 0 {name=l83 lab=vpb}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=vdd}
T {load, nf 1 to match MB13} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CL1 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 200 430 0 0 {name=l86 lab=vss}
T {2.1 pF load, sets noise bandwidth} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CL2 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 400 430 0 0 {name=l88 lab=vss}
T {2.1 pF load, sets noise bandwidth} 340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l90 lab=vpbb}
C {lab_pin.sym} 580 400 0 0 {name=l91 lab=vpbb}
C {lab_pin.sym} 620 400 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l93 lab=vpbb}
C {lab_pin.sym} 820 430 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} 820 400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l98 lab=vcnb}
C {lab_pin.sym} 980 400 0 0 {name=l99 lab=vpbb}
C {lab_pin.sym} 1020 400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MB4 L=3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l101 lab=vcnb}
C {lab_pin.sym} 1220 430 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l103 lab=vcnb}
C {lab_pin.sym} 1220 400 0 0 {name=l104 lab=vss}
T {raises vcnb for sink headroom} 1140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MB5 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1420 430 0 0 {name=l106 lab=vcpb}
C {lab_pin.sym} 1380 400 0 0 {name=l107 lab=vcpb}
C {lab_pin.sym} 1420 400 0 0 {name=l108 lab=vdd}
T {sets bpaf for source headroom} 1340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MB6 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l109 lab=vcpb}
C {lab_pin.sym} 1620 430 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l111 lab=ibias}
C {lab_pin.sym} 1620 400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MB7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l113 lab=refp}
C {lab_pin.sym} 1820 430 0 0 {name=l114 lab=vpbc}
C {lab_pin.sym} 1780 400 0 0 {name=l115 lab=vpbc}
C {lab_pin.sym} 1820 400 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB8 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l117 lab=vpbc}
C {lab_pin.sym} 20 630 0 0 {name=l118 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l119 lab=ibias}
C {lab_pin.sym} 20 600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MB9 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l121 lab=rb}
C {lab_pin.sym} 220 630 0 0 {name=l122 lab=vpb}
C {lab_pin.sym} 180 600 0 0 {name=l123 lab=vpbc}
C {lab_pin.sym} 220 600 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MB10 L=1 W=9.4118 nf=1 mult=1 ad=2.7294 pd=19.4035 as=2.7294 ps=19.4035 nrd=0.0308 nrs=0.0308 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l126 lab=rb}
C {lab_pin.sym} 380 600 0 0 {name=l127 lab=vpb}
C {lab_pin.sym} 420 600 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MB11 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l129 lab=vpb}
C {lab_pin.sym} 620 630 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l131 lab=ibias}
C {lab_pin.sym} 620 600 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MB12 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 820 630 0 0 {name=l134 lab=refn}
C {lab_pin.sym} 780 600 0 0 {name=l135 lab=vpbb}
C {lab_pin.sym} 820 600 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MB13 L=1 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l138 lab=rc}
C {lab_pin.sym} 980 600 0 0 {name=l139 lab=vpb}
C {lab_pin.sym} 1020 600 0 0 {name=l140 lab=vdd}
T {replica load, half of ML} 940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MB14 L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l141 lab=rc}
C {lab_pin.sym} 1220 630 0 0 {name=l142 lab=cmbias}
C {lab_pin.sym} 1180 600 0 0 {name=l143 lab=vpbc}
C {lab_pin.sym} 1220 600 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MB15A L=0.25 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l145 lab=cmbias}
C {lab_pin.sym} 1420 630 0 0 {name=l146 lab=rz}
C {lab_pin.sym} 1380 600 0 0 {name=l147 lab=inp}
C {lab_pin.sym} 1420 600 0 0 {name=l148 lab=vss}
T {replica input, one M1 finger} 1340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MB15B L=0.25 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l149 lab=cmbias}
C {lab_pin.sym} 1620 630 0 0 {name=l150 lab=rz}
C {lab_pin.sym} 1580 600 0 0 {name=l151 lab=inn}
C {lab_pin.sym} 1620 600 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MB16A L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l153 lab=rz}
C {lab_pin.sym} 1820 630 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l155 lab=ibias}
C {lab_pin.sym} 1820 600 0 0 {name=l156 lab=vss}
T {replica fixed tail} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB16B L=1 W=5.265 nf=2 mult=1 ad=0.7634 pd=5.845 as=1.5268 ps=11.69 nrd=0.1102 nrs=0.1102 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l157 lab=rz}
C {lab_pin.sym} 20 830 0 0 {name=l158 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l159 lab=ibias}
C {lab_pin.sym} 20 800 0 0 {name=l160 lab=vss}
T {trimmed for refn current, out cm 0} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MB17 L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l161 lab=rz}
C {lab_pin.sym} 220 830 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l163 lab=cmbias}
C {lab_pin.sym} 220 800 0 0 {name=l164 lab=vss}
T {replica cmfb tail} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MB20 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l166 lab=vpl}
C {lab_pin.sym} 380 800 0 0 {name=l167 lab=vpl}
C {lab_pin.sym} 420 800 0 0 {name=l168 lab=vdd}
T {source bias, high Vov} 340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MB21 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l169 lab=vpl}
C {lab_pin.sym} 620 830 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l171 lab=ibias}
C {lab_pin.sym} 620 800 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MB18 L=2 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l173 lab=vnl}
C {lab_pin.sym} 820 830 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l175 lab=vnl}
C {lab_pin.sym} 820 800 0 0 {name=l176 lab=vss}
T {sink bias, high Vov} 740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MB19 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1020 830 0 0 {name=l178 lab=vnl}
C {lab_pin.sym} 980 800 0 0 {name=l179 lab=vpbb}
C {lab_pin.sym} 1020 800 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R1 W=0.35 L=28.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1200 830 0 0 {name=l182 lab=refp}
C {lab_pin.sym} 1180 800 0 0 {name=l183 lab=vss}
T {refp 0.3 V below vdd} 1140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 800 0 0 {name=R2 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 770 0 0 {name=l184 lab=refn}
C {lab_pin.sym} 1400 830 0 0 {name=l185 lab=tail}
C {lab_pin.sym} 1380 800 0 0 {name=l186 lab=vss}
T {refn above tail} 1340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MNA1 L=1 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1620 830 0 0 {name=l188 lab=bnat}
C {lab_pin.sym} 1580 800 0 0 {name=l189 lab=vpbb}
C {lab_pin.sym} 1620 800 0 0 {name=l190 lab=vdd}
T {n booster tail, 40 uA} 1540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 800 0 0 {name=MNA2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l191 lab=bnat}
C {lab_pin.sym} 1820 830 0 0 {name=l192 lab=bnaf1}
C {lab_pin.sym} 1780 800 0 0 {name=l193 lab=refn}
C {lab_pin.sym} 1820 800 0 0 {name=l194 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MNA3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l195 lab=bnat}
C {lab_pin.sym} 20 1030 0 0 {name=l196 lab=bnaf2}
C {lab_pin.sym} -20 1000 0 0 {name=l197 lab=xa}
C {lab_pin.sym} 20 1000 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNA4 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l199 lab=bnaf1}
C {lab_pin.sym} 220 1030 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l201 lab=vnl}
C {lab_pin.sym} 220 1000 0 0 {name=l202 lab=vss}
T {low-gm sink, long} 140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNA5 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l203 lab=bnaf2}
C {lab_pin.sym} 420 1030 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l205 lab=vnl}
C {lab_pin.sym} 420 1000 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNA6 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l207 lab=bnad}
C {lab_pin.sym} 620 1030 0 0 {name=l208 lab=bnaf1}
C {lab_pin.sym} 580 1000 0 0 {name=l209 lab=vcnb}
C {lab_pin.sym} 620 1000 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNA7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l211 lab=gna}
C {lab_pin.sym} 820 1030 0 0 {name=l212 lab=bnaf2}
C {lab_pin.sym} 780 1000 0 0 {name=l213 lab=vcnb}
C {lab_pin.sym} 820 1000 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MNA8 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1020 1030 0 0 {name=l216 lab=bnad}
C {lab_pin.sym} 980 1000 0 0 {name=l217 lab=bnad}
C {lab_pin.sym} 1020 1000 0 0 {name=l218 lab=vdd}
T {mirror, L 1.5 for gain} 940 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MNA9 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l220 lab=gna}
C {lab_pin.sym} 1180 1000 0 0 {name=l221 lab=bnad}
C {lab_pin.sym} 1220 1000 0 0 {name=l222 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C1 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l223 lab=gna}
C {lab_pin.sym} 1400 1030 0 0 {name=l224 lab=vss}
T {booster ugf about 150 MHz} 1340 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MNB1 L=1 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1620 1030 0 0 {name=l226 lab=bnbt}
C {lab_pin.sym} 1580 1000 0 0 {name=l227 lab=vpbb}
C {lab_pin.sym} 1620 1000 0 0 {name=l228 lab=vdd}
T {n booster tail, 40 uA} 1540 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=MNB2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l229 lab=bnbt}
C {lab_pin.sym} 1820 1030 0 0 {name=l230 lab=bnbf1}
C {lab_pin.sym} 1780 1000 0 0 {name=l231 lab=refn}
C {lab_pin.sym} 1820 1000 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MNB3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l233 lab=bnbt}
C {lab_pin.sym} 20 1230 0 0 {name=l234 lab=bnbf2}
C {lab_pin.sym} -20 1200 0 0 {name=l235 lab=xb}
C {lab_pin.sym} 20 1200 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MNB4 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l237 lab=bnbf1}
C {lab_pin.sym} 220 1230 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l239 lab=vnl}
C {lab_pin.sym} 220 1200 0 0 {name=l240 lab=vss}
T {low-gm sink, long} 140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNB5 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l241 lab=bnbf2}
C {lab_pin.sym} 420 1230 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l243 lab=vnl}
C {lab_pin.sym} 420 1200 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNB6 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l245 lab=bnbd}
C {lab_pin.sym} 620 1230 0 0 {name=l246 lab=bnbf1}
C {lab_pin.sym} 580 1200 0 0 {name=l247 lab=vcnb}
C {lab_pin.sym} 620 1200 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNB7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l249 lab=gnb}
C {lab_pin.sym} 820 1230 0 0 {name=l250 lab=bnbf2}
C {lab_pin.sym} 780 1200 0 0 {name=l251 lab=vcnb}
C {lab_pin.sym} 820 1200 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MNB8 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1020 1230 0 0 {name=l254 lab=bnbd}
C {lab_pin.sym} 980 1200 0 0 {name=l255 lab=bnbd}
C {lab_pin.sym} 1020 1200 0 0 {name=l256 lab=vdd}
T {mirror, L 1.5 for gain} 940 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MNB9 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1220 1230 0 0 {name=l258 lab=gnb}
C {lab_pin.sym} 1180 1200 0 0 {name=l259 lab=bnbd}
C {lab_pin.sym} 1220 1200 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=C2 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l261 lab=gnb}
C {lab_pin.sym} 1400 1230 0 0 {name=l262 lab=vss}
T {booster ugf about 150 MHz} 1340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MPA1 L=1 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l263 lab=bpat}
C {lab_pin.sym} 1620 1230 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l265 lab=ibias}
C {lab_pin.sym} 1620 1200 0 0 {name=l266 lab=vss}
T {p booster tail, 40 uA} 1540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MPA2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l267 lab=bpaf1}
C {lab_pin.sym} 1820 1230 0 0 {name=l268 lab=bpat}
C {lab_pin.sym} 1780 1200 0 0 {name=l269 lab=refp}
C {lab_pin.sym} 1820 1200 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MPA3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l271 lab=bpaf2}
C {lab_pin.sym} 20 1430 0 0 {name=l272 lab=bpat}
C {lab_pin.sym} -20 1400 0 0 {name=l273 lab=ya}
C {lab_pin.sym} 20 1400 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=MPA4 L=1.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 220 1430 0 0 {name=l276 lab=bpaf1}
C {lab_pin.sym} 180 1400 0 0 {name=l277 lab=vpl}
C {lab_pin.sym} 220 1400 0 0 {name=l278 lab=vdd}
T {low-gm source, long} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1400 0 0 {name=MPA5 L=1.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 420 1430 0 0 {name=l280 lab=bpaf2}
C {lab_pin.sym} 380 1400 0 0 {name=l281 lab=vpl}
C {lab_pin.sym} 420 1400 0 0 {name=l282 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1400 0 0 {name=MPA6 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l283 lab=bpaf1}
C {lab_pin.sym} 620 1430 0 0 {name=l284 lab=bpad}
C {lab_pin.sym} 580 1400 0 0 {name=l285 lab=vcpb}
C {lab_pin.sym} 620 1400 0 0 {name=l286 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=MPA7 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l287 lab=bpaf2}
C {lab_pin.sym} 820 1430 0 0 {name=l288 lab=gpa}
C {lab_pin.sym} 780 1400 0 0 {name=l289 lab=vcpb}
C {lab_pin.sym} 820 1400 0 0 {name=l290 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MPA8 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l291 lab=bpad}
C {lab_pin.sym} 1020 1430 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l293 lab=bpad}
C {lab_pin.sym} 1020 1400 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MPA9 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l295 lab=gpa}
C {lab_pin.sym} 1220 1430 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l297 lab=bpad}
C {lab_pin.sym} 1220 1400 0 0 {name=l298 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1400 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l299 lab=gpa}
C {lab_pin.sym} 1400 1430 0 0 {name=l300 lab=vss}
T {booster ugf about 180 MHz} 1340 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MPB1 L=1 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l301 lab=bpbt}
C {lab_pin.sym} 1620 1430 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l303 lab=ibias}
C {lab_pin.sym} 1620 1400 0 0 {name=l304 lab=vss}
T {p booster tail, 40 uA} 1540 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MPB2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l305 lab=bpbf1}
C {lab_pin.sym} 1820 1430 0 0 {name=l306 lab=bpbt}
C {lab_pin.sym} 1780 1400 0 0 {name=l307 lab=refp}
C {lab_pin.sym} 1820 1400 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MPB3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l309 lab=bpbf2}
C {lab_pin.sym} 20 1630 0 0 {name=l310 lab=bpbt}
C {lab_pin.sym} -20 1600 0 0 {name=l311 lab=yb}
C {lab_pin.sym} 20 1600 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=MPB4 L=1.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 220 1630 0 0 {name=l314 lab=bpbf1}
C {lab_pin.sym} 180 1600 0 0 {name=l315 lab=vpl}
C {lab_pin.sym} 220 1600 0 0 {name=l316 lab=vdd}
T {low-gm source, long} 140 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MPB5 L=1.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 420 1630 0 0 {name=l318 lab=bpbf2}
C {lab_pin.sym} 380 1600 0 0 {name=l319 lab=vpl}
C {lab_pin.sym} 420 1600 0 0 {name=l320 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1600 0 0 {name=MPB6 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l321 lab=bpbf1}
C {lab_pin.sym} 620 1630 0 0 {name=l322 lab=bpbd}
C {lab_pin.sym} 580 1600 0 0 {name=l323 lab=vcpb}
C {lab_pin.sym} 620 1600 0 0 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MPB7 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l325 lab=bpbf2}
C {lab_pin.sym} 820 1630 0 0 {name=l326 lab=gpb}
C {lab_pin.sym} 780 1600 0 0 {name=l327 lab=vcpb}
C {lab_pin.sym} 820 1600 0 0 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MPB8 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l329 lab=bpbd}
C {lab_pin.sym} 1020 1630 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 980 1600 0 0 {name=l331 lab=bpbd}
C {lab_pin.sym} 1020 1600 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MPB9 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l333 lab=gpb}
C {lab_pin.sym} 1220 1630 0 0 {name=l334 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l335 lab=bpbd}
C {lab_pin.sym} 1220 1600 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l337 lab=gpb}
C {lab_pin.sym} 1400 1630 0 0 {name=l338 lab=vss}
T {booster ugf about 180 MHz} 1340 1645 0 0 0.2 0.2 {}
