v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=cmc}
C {ipin.sym} -400 200 0 0 {name=p6 lab=cmbias}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ph1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ph1_b}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ph2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ph2_b}
C {ipin.sym} -400 440 0 0 {name=p12 lab=rst}
C {ipin.sym} -400 480 0 0 {name=p13 lab=rst_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C2P model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
T {C2 100 fF, bottom plate on the output} -20 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1P model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=c1b_p}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=c1a_p}
T {C1 25 fF, steps 0.8 a period} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MNA1P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=c1a_p}
C {lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {C1 refresh to vcm} 500 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPA1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l9 sig_type=std_logic lab=c1a_p}
C {lab_pin.sym} 760 0 0 1 {name=l10 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MNB1P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l13 sig_type=std_logic lab=c1b_p}
C {lab_pin.sym} 1020 0 0 1 {name=l14 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1060 30 0 0 {name=l15 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 1060 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {C1 refresh to cmbias} 1020 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPB1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l17 sig_type=std_logic lab=c1b_p}
C {lab_pin.sym} 1280 0 0 1 {name=l18 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 1320 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MNA2P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l21 sig_type=std_logic lab=c1a_p}
C {lab_pin.sym} 1540 0 0 1 {name=l22 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1580 30 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {C1 across C2} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPA2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l25 sig_type=std_logic lab=c1a_p}
C {lab_pin.sym} 1800 0 0 1 {name=l26 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1840 -30 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1840 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 0 0 0 {name=MNB2P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l29 sig_type=std_logic lab=c1b_p}
C {lab_pin.sym} 2060 0 0 1 {name=l30 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2100 30 0 0 {name=l31 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2100 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=MPB2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 30 0 0 {name=l33 sig_type=std_logic lab=c1b_p}
C {lab_pin.sym} 2320 0 0 1 {name=l34 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 2360 -30 0 0 {name=l35 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2360 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MNRP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2580 0 0 1 {name=l38 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2620 30 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {reset: output to vcm, wide so the ota cannot pull it off} 2580 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 0 0 0 {name=MPRP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 30 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2840 0 0 1 {name=l42 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2880 -30 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2880 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C2N model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l45 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 230 0 0 {name=l46 sig_type=std_logic lab=outn}
T {C2 100 fF, bottom plate on the output} -20 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 200 0 0 {name=C1N model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l47 sig_type=std_logic lab=c1b_n}
C {lab_pin.sym} 260 230 0 0 {name=l48 sig_type=std_logic lab=c1a_n}
T {C1 25 fF, steps 0.8 a period} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MNA1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l49 sig_type=std_logic lab=c1a_n}
C {lab_pin.sym} 500 200 0 1 {name=l50 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 540 230 0 0 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {C1 refresh to vcm} 500 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPA1N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l53 sig_type=std_logic lab=c1a_n}
C {lab_pin.sym} 760 200 0 1 {name=l54 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 800 170 0 0 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MNB1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l57 sig_type=std_logic lab=c1b_n}
C {lab_pin.sym} 1020 200 0 1 {name=l58 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1060 230 0 0 {name=l59 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 1060 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {C1 refresh to cmbias} 1020 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPB1N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l61 sig_type=std_logic lab=c1b_n}
C {lab_pin.sym} 1280 200 0 1 {name=l62 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1320 170 0 0 {name=l63 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 1320 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MNA2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l65 sig_type=std_logic lab=c1a_n}
C {lab_pin.sym} 1540 200 0 1 {name=l66 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1580 230 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {C1 across C2} 1540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 200 0 0 {name=MPA2N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l69 sig_type=std_logic lab=c1a_n}
C {lab_pin.sym} 1800 200 0 1 {name=l70 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1840 170 0 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1840 200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 200 0 0 {name=MNB2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l73 sig_type=std_logic lab=c1b_n}
C {lab_pin.sym} 2060 200 0 1 {name=l74 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2100 230 0 0 {name=l75 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2100 200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 200 0 0 {name=MPB2N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 230 0 0 {name=l77 sig_type=std_logic lab=c1b_n}
C {lab_pin.sym} 2320 200 0 1 {name=l78 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 2360 170 0 0 {name=l79 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2360 200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MNRN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2580 200 0 1 {name=l82 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2620 230 0 0 {name=l83 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {reset: output to vcm, wide so the ota cannot pull it off} 2580 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 200 0 0 {name=MPRN L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 230 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2840 200 0 1 {name=l86 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2880 170 0 0 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2880 200 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNRC L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l89 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -20 400 0 1 {name=l90 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 430 0 0 {name=l91 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 20 400 0 0 {name=l92 sig_type=std_logic lab=vss}
T {reset: control node to cmbias, lvt to conduct at 0.8 V} -20 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MPRC L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l93 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 240 400 0 1 {name=l94 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 280 370 0 0 {name=l95 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 280 400 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {switched-capacitor common-mode feedback} -400 -80 0 0 0.25 0.25 {}
T {minimum C1 switches, lvt nmos: a standard nmos at 0.8 V and -10 C leaves C1 10 mV short} -400 -110 0 0 0.25 0.25 {}
