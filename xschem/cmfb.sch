v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2700 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2700 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} -2420 120 0 0 {name=p3 lab=outp}
C {ipin.sym} 2420 120 0 1 {name=p4 lab=outn}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=cmc}
C {ipin.sym} -2700 20 0 0 {name=p6 lab=cmbias}
C {ipin.sym} -2700 60 0 0 {name=p7 lab=vcm}
C {ipin.sym} -2700 100 0 0 {name=p8 lab=ph1}
C {ipin.sym} -2700 140 0 0 {name=p9 lab=ph1_b}
C {ipin.sym} -2700 180 0 0 {name=p10 lab=ph2}
C {ipin.sym} -2700 220 0 0 {name=p11 lab=ph2_b}
C {ipin.sym} -2700 260 0 0 {name=p12 lab=rst}
C {ipin.sym} -2700 300 0 0 {name=p13 lab=rst_b}
N -2420 120 -2200 120 {lab=outp}
N -2200 120 -1920 120 {lab=outp}
N -1920 120 -1660 120 {lab=outp}
N -1660 120 -1380 120 {lab=outp}
N -1380 120 -1160 120 {lab=outp}
N -1160 120 -1160 90 {lab=outp}
N -2200 180 -2060 180 {lab=vcm}
N -2060 180 -1920 180 {lab=vcm}
N -2060 180 -2060 210 {lab=vcm}
N -1660 180 -1660 240 {lab=c1a_p}
N -1380 180 -1380 240 {lab=c1a_p}
N -1660 180 -1380 180 {lab=c1a_p}
N -1380 180 -1020 180 {lab=c1a_p}
N -1020 180 -960 180 {lab=c1a_p}
N -960 180 -960 150 {lab=c1a_p}
N -1660 300 -1520 300 {lab=vcm}
N -1520 300 -1380 300 {lab=vcm}
N -1520 300 -1520 330 {lab=vcm}
N -740 60 -740 120 {lab=c1b_p}
N -460 60 -460 120 {lab=c1b_p}
N -460 60 -740 60 {lab=c1b_p}
N -740 60 -900 60 {lab=c1b_p}
N -900 60 -960 60 {lab=c1b_p}
N -960 60 -960 90 {lab=c1b_p}
N -740 180 -600 180 {lab=cmbias}
N -600 180 -460 180 {lab=cmbias}
N -600 180 -600 210 {lab=cmbias}
N -1160 30 -1160 0 {lab=cmc}
N 2420 120 2200 120 {lab=outn}
N 2200 120 1920 120 {lab=outn}
N 1920 120 1660 120 {lab=outn}
N 1660 120 1380 120 {lab=outn}
N 1380 120 1160 120 {lab=outn}
N 1160 120 1160 90 {lab=outn}
N 2200 180 2060 180 {lab=vcm}
N 2060 180 1920 180 {lab=vcm}
N 2060 180 2060 210 {lab=vcm}
N 1660 180 1660 240 {lab=c1a_n}
N 1380 180 1380 240 {lab=c1a_n}
N 1660 180 1380 180 {lab=c1a_n}
N 1380 180 1020 180 {lab=c1a_n}
N 1020 180 960 180 {lab=c1a_n}
N 960 180 960 150 {lab=c1a_n}
N 1660 300 1520 300 {lab=vcm}
N 1520 300 1380 300 {lab=vcm}
N 1520 300 1520 330 {lab=vcm}
N 740 60 740 120 {lab=c1b_n}
N 460 60 460 120 {lab=c1b_n}
N 460 60 740 60 {lab=c1b_n}
N 740 60 900 60 {lab=c1b_n}
N 900 60 960 60 {lab=c1b_n}
N 960 60 960 90 {lab=c1b_n}
N 740 180 600 180 {lab=cmbias}
N 600 180 460 180 {lab=cmbias}
N 600 180 600 210 {lab=cmbias}
N 1160 30 1160 0 {lab=cmc}
N -1160 0 -740 0 {lab=cmc}
N -740 0 -460 0 {lab=cmc}
N -460 0 -220 0 {lab=cmc}
N -220 0 0 0 {lab=cmc}
N 0 0 220 0 {lab=cmc}
N 220 0 460 0 {lab=cmc}
N 460 0 740 0 {lab=cmc}
N 740 0 1160 0 {lab=cmc}
N 0 0 0 -60 {lab=cmc}
N -220 60 0 60 {lab=cmbias}
N 0 60 220 60 {lab=cmbias}
N 0 60 0 90 {lab=cmbias}
N -1660 270 -1560 270 {lab=vss}
N -1380 270 -1280 270 {lab=vdd}
N -740 150 -640 150 {lab=vss}
N -460 150 -360 150 {lab=vdd}
N -1660 150 -1560 150 {lab=vss}
N -1380 150 -1280 150 {lab=vdd}
N -740 30 -640 30 {lab=vss}
N -460 30 -360 30 {lab=vdd}
N -2200 150 -2100 150 {lab=vss}
N -1920 150 -1820 150 {lab=vdd}
N 1660 270 1560 270 {lab=vss}
N 1380 270 1280 270 {lab=vdd}
N 740 150 640 150 {lab=vss}
N 460 150 360 150 {lab=vdd}
N 1660 150 1560 150 {lab=vss}
N 1380 150 1280 150 {lab=vdd}
N 740 30 640 30 {lab=vss}
N 460 30 360 30 {lab=vdd}
N 2200 150 2100 150 {lab=vss}
N 1920 150 1820 150 {lab=vdd}
N -220 30 -120 30 {lab=vss}
N 220 30 120 30 {lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1160 60 0 0 {name=C2P model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 120 0 0 {name=C1P model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1680 270 0 0 {name=MNA1P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1400 270 2 1 {name=MPA1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -760 150 0 0 {name=MNB1P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -480 150 2 1 {name=MPB1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1680 150 2 1 {name=MNA2P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1400 150 0 0 {name=MPA2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -760 30 2 1 {name=MNB2P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -480 30 0 0 {name=MPB2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2220 150 0 0 {name=MNRP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1940 150 2 1 {name=MPRP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 60 0 1 {name=C2N model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 120 0 1 {name=C1N model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 270 0 1 {name=MNA1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 270 2 0 {name=MPA1N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 150 0 1 {name=MNB1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 150 2 0 {name=MPB1N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 150 2 0 {name=MNA2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 1 {name=MPA2N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 30 2 0 {name=MNB2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 30 0 1 {name=MPB2N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 150 0 1 {name=MNRN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 150 2 0 {name=MPRN L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 30 0 0 {name=MNRC L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 30 2 0 {name=MPRC L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -2060 210 0 1 {name=l1 sig_type=std_logic lab=vcm}
C {lab_wire.sym} -1020 180 0 0 {name=l2 sig_type=std_logic lab=c1a_p}
C {lab_pin.sym} -1520 330 0 1 {name=l3 sig_type=std_logic lab=vcm}
C {lab_wire.sym} -900 60 0 0 {name=l4 sig_type=std_logic lab=c1b_p}
C {lab_pin.sym} -600 210 0 1 {name=l5 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 2060 210 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 1020 180 0 1 {name=l7 sig_type=std_logic lab=c1a_n}
C {lab_pin.sym} 1520 330 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 900 60 0 1 {name=l9 sig_type=std_logic lab=c1b_n}
C {lab_pin.sym} 600 210 0 0 {name=l10 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 0 90 0 1 {name=l11 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} -1700 270 0 0 {name=l12 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -1560 270 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 270 0 0 {name=l14 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} -1280 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 150 0 0 {name=l16 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -640 150 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 150 0 0 {name=l18 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} -360 150 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1700 150 0 0 {name=l20 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -1560 150 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 150 0 0 {name=l22 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} -1280 150 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 30 0 0 {name=l24 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -640 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 30 0 0 {name=l26 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} -360 30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2240 150 0 0 {name=l28 sig_type=std_logic lab=rst}
C {lab_pin.sym} -2100 150 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1960 150 0 0 {name=l30 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} -1820 150 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 270 0 1 {name=l32 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1560 270 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 270 0 1 {name=l34 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1280 270 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 150 0 1 {name=l36 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 640 150 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 150 0 1 {name=l38 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 360 150 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 150 0 1 {name=l40 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1560 150 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l42 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1280 150 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 30 0 1 {name=l44 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 640 30 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 30 0 1 {name=l46 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 360 30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 150 0 1 {name=l48 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2100 150 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 150 0 1 {name=l50 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1820 150 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 30 0 0 {name=l52 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120 30 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 30 0 1 {name=l54 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 120 30 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {reset: output to vcm, wide so the ota cannot pull it off} -2260 70 0 0 0.2 0.2 {}
T {reset: output to vcm, wide so the ota cannot pull it off} 2260 70 0 1 0.2 0.2 {}
T {C1 across C2} -1720 90 0 0 0.2 0.2 {}
T {C1 across C2} 1720 90 0 1 0.2 0.2 {}
T {C1 refresh to vcm} -1720 360 0 0 0.2 0.2 {}
T {C1 refresh to vcm} 1720 360 0 1 0.2 0.2 {}
T {C2 100 fF, bottom plate on the output} -1220 -60 0 0 0.2 0.2 {}
T {C2 100 fF, bottom plate on the output} 1220 -60 0 1 0.2 0.2 {}
T {C1 25 fF, steps 0.8 a period} -1020 240 0 0 0.2 0.2 {}
T {C1 25 fF, steps 0.8 a period} 1020 240 0 1 0.2 0.2 {}
T {C1 refresh to cmbias} -800 250 0 0 0.2 0.2 {}
T {C1 refresh to cmbias} 800 250 0 1 0.2 0.2 {}
T {reset: control node to cmbias, lvt to conduct at 0.8 V} -135 130 0 0 0.2 0.2 {}
T {output reset} -2260 30 0 0 0.3 0.3 {}
T {output reset} 2260 30 0 1 0.3 0.3 {}
T {C1 to output or vcm} -1720 -80 0 0 0.3 0.3 {}
T {C1 to output or vcm} 1720 -80 0 1 0.3 0.3 {}
T {C1 to cmc or cmbias} -800 -80 0 0 0.3 0.3 {}
T {C1 to cmc or cmbias} 800 -80 0 1 0.3 0.3 {}
T {control node reset} -140 -120 0 0 0.3 0.3 {}
T {switched-capacitor common-mode feedback} -2700 -300 0 0 0.3 0.3 {}
T {minimum C1 switches, lvt nmos: a standard nmos at 0.8 V and -10 C leaves C1 10 mV short} -2700 -250 0 0 0.25 0.25 {}
