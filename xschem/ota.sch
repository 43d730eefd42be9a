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
T {bias diode, 10 uA} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT1 L=1 W=16.66 nf=8 mult=1 ad=2.4157 pd=18.98 as=3.0196 ps=23.725 nrd=0.0174 nrs=0.0174 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {fixed tail, 83 uA} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT2 L=1 W=16.66 nf=8 mult=1 ad=2.4157 pd=18.98 as=3.0196 ps=23.725 nrd=0.0174 nrs=0.0174 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {fixed tail, 83 uA} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT3 L=1 W=16.66 nf=8 mult=1 ad=2.4157 pd=18.98 as=3.0196 ps=23.725 nrd=0.0174 nrs=0.0174 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=cmc}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {cmfb tail, third} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1 L=0.25 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=xa}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {input pair, high gm/Id} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2 L=0.25 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=xb}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {input pair, high gm/Id} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MC1 L=0.15 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=xa}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=gna}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {nmos cascode} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MC2 L=0.15 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=gnb}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {nmos cascode} 1340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MC3 L=0.35 W=30 nf=3 mult=1 ad=5.8 pd=41.16 as=5.8 ps=41.16 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=ya}
C {lab_pin.sym} 1620 30 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=gpa}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
T {pmos cascode, lvt for headroom} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MC4 L=0.35 W=30 nf=3 mult=1 ad=5.8 pd=41.16 as=5.8 ps=41.16 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=yb}
C {lab_pin.sym} 1820 30 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l39 lab=gpb}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
T {pmos cascode, lvt for headroom} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=ML1 L=1 W=96 nf=8 mult=1 ad=13.92 pd=98.32 as=17.4 ps=122.9 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l42 lab=ya}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=vpb}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vdd}
T {load, long and low gm/Id} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=ML2 L=1 W=96 nf=8 mult=1 ad=13.92 pd=98.32 as=17.4 ps=122.9 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 220 230 0 0 {name=l46 lab=yb}
C {lab_pin.sym} 180 200 0 0 {name=l47 lab=vpb}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=vdd}
T {load, long and low gm/Id} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l50 lab=vpbb}
C {lab_pin.sym} 380 200 0 0 {name=l51 lab=vpbb}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=vdd}
T {booster pmos bias} 340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=vpbb}
C {lab_pin.sym} 620 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l58 lab=vcnb}
C {lab_pin.sym} 780 200 0 0 {name=l59 lab=vpbb}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MB4 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=vcnb}
C {lab_pin.sym} 1020 230 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l63 lab=vcnb}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=vss}
T {booster nmos cascode bias} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MB5 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l66 lab=vcpb}
C {lab_pin.sym} 1180 200 0 0 {name=l67 lab=vcpb}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vdd}
T {booster pmos cascode bias} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MB6 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=vcpb}
C {lab_pin.sym} 1420 230 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 1420 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MB7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l73 lab=refp}
C {lab_pin.sym} 1620 230 0 0 {name=l74 lab=vpbc}
C {lab_pin.sym} 1580 200 0 0 {name=l75 lab=vpbc}
C {lab_pin.sym} 1620 200 0 0 {name=l76 lab=vdd}
T {replica of MB9 at refp} 1540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MB8 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=vpbc}
C {lab_pin.sym} 1820 230 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l79 lab=ibias}
C {lab_pin.sym} 1820 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MB9 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=rb}
C {lab_pin.sym} 20 430 0 0 {name=l82 lab=vpb}
C {lab_pin.sym} -20 400 0 0 {name=l83 lab=vpbc}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=vdd}
T {holds MB10 drain at refp} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MB10 L=1 W=7.68 nf=1 mult=1 ad=2.2272 pd=15.94 as=2.2272 ps=15.94 nrd=0.0378 nrs=0.0378 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 220 430 0 0 {name=l86 lab=rb}
C {lab_pin.sym} 180 400 0 0 {name=l87 lab=vpb}
C {lab_pin.sym} 220 400 0 0 {name=l88 lab=vdd}
T {load copy, 1/12.5} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MB11 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l89 lab=vpb}
C {lab_pin.sym} 420 430 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l91 lab=ibias}
C {lab_pin.sym} 420 400 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MB12 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l94 lab=refn}
C {lab_pin.sym} 580 400 0 0 {name=l95 lab=vpbb}
C {lab_pin.sym} 620 400 0 0 {name=l96 lab=vdd}
T {5 uA into refn} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MB13 L=1 W=15.36 nf=2 mult=1 ad=2.2272 pd=15.94 as=4.4544 ps=31.88 nrd=0.0189 nrs=0.0189 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 820 430 0 0 {name=l98 lab=rc}
C {lab_pin.sym} 780 400 0 0 {name=l99 lab=vpb}
C {lab_pin.sym} 820 400 0 0 {name=l100 lab=vdd}
T {load copy, 1/6.25} 740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MB14 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l101 lab=rc}
C {lab_pin.sym} 1020 430 0 0 {name=l102 lab=cmbias}
C {lab_pin.sym} 980 400 0 0 {name=l103 lab=vpbc}
C {lab_pin.sym} 1020 400 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MB15 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l105 lab=cmbias}
C {lab_pin.sym} 1220 430 0 0 {name=l106 lab=rz}
C {lab_pin.sym} 1180 400 0 0 {name=l107 lab=cmbias}
C {lab_pin.sym} 1220 400 0 0 {name=l108 lab=vss}
T {sets rz near the tail node} 1140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MB16 L=1 W=2.867 nf=1 mult=1 ad=0.8314 pd=6.314 as=0.8314 ps=6.314 nrd=0.1012 nrs=0.1012 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l109 lab=rz}
C {lab_pin.sym} 1420 430 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l111 lab=ibias}
C {lab_pin.sym} 1420 400 0 0 {name=l112 lab=vss}
T {fixed tail copy less refn} 1340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MB17 L=1 W=1.333 nf=1 mult=1 ad=0.3866 pd=3.246 as=0.3866 ps=3.246 nrd=0.2176 nrs=0.2176 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l113 lab=rz}
C {lab_pin.sym} 1620 430 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l115 lab=cmbias}
C {lab_pin.sym} 1620 400 0 0 {name=l116 lab=vss}
T {cmfb tail copy} 1540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MNA1 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1820 430 0 0 {name=l118 lab=bnat}
C {lab_pin.sym} 1780 400 0 0 {name=l119 lab=vpbb}
C {lab_pin.sym} 1820 400 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MNA2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l121 lab=bnat}
C {lab_pin.sym} 20 630 0 0 {name=l122 lab=bnaf1}
C {lab_pin.sym} -20 600 0 0 {name=l123 lab=refn}
C {lab_pin.sym} 20 600 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MNA3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l125 lab=bnat}
C {lab_pin.sym} 220 630 0 0 {name=l126 lab=bnaf2}
C {lab_pin.sym} 180 600 0 0 {name=l127 lab=xa}
C {lab_pin.sym} 220 600 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNA4 L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l129 lab=bnaf1}
C {lab_pin.sym} 420 630 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l131 lab=ibias}
C {lab_pin.sym} 420 600 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNA5 L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l133 lab=bnaf2}
C {lab_pin.sym} 620 630 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l135 lab=ibias}
C {lab_pin.sym} 620 600 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNA6 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l137 lab=bnad}
C {lab_pin.sym} 820 630 0 0 {name=l138 lab=bnaf1}
C {lab_pin.sym} 780 600 0 0 {name=l139 lab=vcnb}
C {lab_pin.sym} 820 600 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNA7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l141 lab=gna}
C {lab_pin.sym} 1020 630 0 0 {name=l142 lab=bnaf2}
C {lab_pin.sym} 980 600 0 0 {name=l143 lab=vcnb}
C {lab_pin.sym} 1020 600 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MNA8 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l146 lab=bnad}
C {lab_pin.sym} 1180 600 0 0 {name=l147 lab=bnad}
C {lab_pin.sym} 1220 600 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MNA9 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1420 630 0 0 {name=l150 lab=gna}
C {lab_pin.sym} 1380 600 0 0 {name=l151 lab=bnad}
C {lab_pin.sym} 1420 600 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MNB1 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l154 lab=bnbt}
C {lab_pin.sym} 1580 600 0 0 {name=l155 lab=vpbb}
C {lab_pin.sym} 1620 600 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MNB2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l157 lab=bnbt}
C {lab_pin.sym} 1820 630 0 0 {name=l158 lab=bnbf1}
C {lab_pin.sym} 1780 600 0 0 {name=l159 lab=refn}
C {lab_pin.sym} 1820 600 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MNB3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l161 lab=bnbt}
C {lab_pin.sym} 20 830 0 0 {name=l162 lab=bnbf2}
C {lab_pin.sym} -20 800 0 0 {name=l163 lab=xb}
C {lab_pin.sym} 20 800 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNB4 L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l165 lab=bnbf1}
C {lab_pin.sym} 220 830 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l167 lab=ibias}
C {lab_pin.sym} 220 800 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNB5 L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l169 lab=bnbf2}
C {lab_pin.sym} 420 830 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l171 lab=ibias}
C {lab_pin.sym} 420 800 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNB6 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l173 lab=bnbd}
C {lab_pin.sym} 620 830 0 0 {name=l174 lab=bnbf1}
C {lab_pin.sym} 580 800 0 0 {name=l175 lab=vcnb}
C {lab_pin.sym} 620 800 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNB7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l177 lab=gnb}
C {lab_pin.sym} 820 830 0 0 {name=l178 lab=bnbf2}
C {lab_pin.sym} 780 800 0 0 {name=l179 lab=vcnb}
C {lab_pin.sym} 820 800 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MNB8 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1020 830 0 0 {name=l182 lab=bnbd}
C {lab_pin.sym} 980 800 0 0 {name=l183 lab=bnbd}
C {lab_pin.sym} 1020 800 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MNB9 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l186 lab=gnb}
C {lab_pin.sym} 1180 800 0 0 {name=l187 lab=bnbd}
C {lab_pin.sym} 1220 800 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MPA1 L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l189 lab=bpat}
C {lab_pin.sym} 1420 830 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1380 800 0 0 {name=l191 lab=ibias}
C {lab_pin.sym} 1420 800 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MPA2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l193 lab=bpaf1}
C {lab_pin.sym} 1620 830 0 0 {name=l194 lab=bpat}
C {lab_pin.sym} 1580 800 0 0 {name=l195 lab=refp}
C {lab_pin.sym} 1620 800 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MPA3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l197 lab=bpaf2}
C {lab_pin.sym} 1820 830 0 0 {name=l198 lab=bpat}
C {lab_pin.sym} 1780 800 0 0 {name=l199 lab=ya}
C {lab_pin.sym} 1820 800 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPA4 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l202 lab=bpaf1}
C {lab_pin.sym} -20 1000 0 0 {name=l203 lab=vpbb}
C {lab_pin.sym} 20 1000 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MPA5 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 220 1030 0 0 {name=l206 lab=bpaf2}
C {lab_pin.sym} 180 1000 0 0 {name=l207 lab=vpbb}
C {lab_pin.sym} 220 1000 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MPA6 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l209 lab=bpaf1}
C {lab_pin.sym} 420 1030 0 0 {name=l210 lab=bpad}
C {lab_pin.sym} 380 1000 0 0 {name=l211 lab=vcpb}
C {lab_pin.sym} 420 1000 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MPA7 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l213 lab=bpaf2}
C {lab_pin.sym} 620 1030 0 0 {name=l214 lab=gpa}
C {lab_pin.sym} 580 1000 0 0 {name=l215 lab=vcpb}
C {lab_pin.sym} 620 1000 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MPA8 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l217 lab=bpad}
C {lab_pin.sym} 820 1030 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l219 lab=bpad}
C {lab_pin.sym} 820 1000 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MPA9 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l221 lab=gpa}
C {lab_pin.sym} 1020 1030 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l223 lab=bpad}
C {lab_pin.sym} 1020 1000 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MPB1 L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l225 lab=bpbt}
C {lab_pin.sym} 1220 1030 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l227 lab=ibias}
C {lab_pin.sym} 1220 1000 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MPB2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l229 lab=bpbf1}
C {lab_pin.sym} 1420 1030 0 0 {name=l230 lab=bpbt}
C {lab_pin.sym} 1380 1000 0 0 {name=l231 lab=refp}
C {lab_pin.sym} 1420 1000 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MPB3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l233 lab=bpbf2}
C {lab_pin.sym} 1620 1030 0 0 {name=l234 lab=bpbt}
C {lab_pin.sym} 1580 1000 0 0 {name=l235 lab=yb}
C {lab_pin.sym} 1620 1000 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=MPB4 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1820 1030 0 0 {name=l238 lab=bpbf1}
C {lab_pin.sym} 1780 1000 0 0 {name=l239 lab=vpbb}
C {lab_pin.sym} 1820 1000 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MPB5 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l242 lab=bpbf2}
C {lab_pin.sym} -20 1200 0 0 {name=l243 lab=vpbb}
C {lab_pin.sym} 20 1200 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MPB6 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l245 lab=bpbf1}
C {lab_pin.sym} 220 1230 0 0 {name=l246 lab=bpbd}
C {lab_pin.sym} 180 1200 0 0 {name=l247 lab=vcpb}
C {lab_pin.sym} 220 1200 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MPB7 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l249 lab=bpbf2}
C {lab_pin.sym} 420 1230 0 0 {name=l250 lab=gpb}
C {lab_pin.sym} 380 1200 0 0 {name=l251 lab=vcpb}
C {lab_pin.sym} 420 1200 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MPB8 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l253 lab=bpbd}
C {lab_pin.sym} 620 1230 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l255 lab=bpbd}
C {lab_pin.sym} 620 1200 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MPB9 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l257 lab=gpb}
C {lab_pin.sym} 820 1230 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l259 lab=bpbd}
C {lab_pin.sym} 820 1200 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 0 1430 0 0 {name=l262 lab=refp}
C {lab_pin.sym} -20 1400 0 0 {name=l263 lab=vss}
T {20 k, refp 0.2 V below vdd} -60 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=R2 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l264 lab=refn}
C {lab_pin.sym} 200 1430 0 0 {name=l265 lab=tail}
C {lab_pin.sym} 180 1400 0 0 {name=l266 lab=vss}
T {30 k, refn 0.15 V above tail} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l267 lab=gna}
C {lab_pin.sym} 400 1430 0 0 {name=l268 lab=vss}
T {booster compensation} 340 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l269 lab=gnb}
C {lab_pin.sym} 600 1430 0 0 {name=l270 lab=vss}
T {booster compensation} 540 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1400 0 0 {name=C3 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l271 lab=gpa}
C {lab_pin.sym} 800 1430 0 0 {name=l272 lab=vss}
T {booster compensation} 740 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1400 0 0 {name=C4 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l273 lab=gpb}
C {lab_pin.sym} 1000 1430 0 0 {name=l274 lab=vss}
T {booster compensation} 940 1445 0 0 0.2 0.2 {}
