v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vinp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vinn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=sump}
C {iopin.sym} -400 200 0 0 {name=p6 lab=sumn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vrefp}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vrefn}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vcm}
C {ipin.sym} -400 440 0 0 {name=p12 lab=vcmi}
C {ipin.sym} -400 480 0 0 {name=p13 lab=ph1}
C {ipin.sym} -400 520 0 0 {name=p14 lab=ph1_b}
C {ipin.sym} -400 560 0 0 {name=p15 lab=ph1e}
C {ipin.sym} -400 600 0 0 {name=p16 lab=ph1e_b}
C {ipin.sym} -400 640 0 0 {name=p17 lab=ph2}
C {ipin.sym} -400 680 0 0 {name=p18 lab=ph2_b}
C {ipin.sym} -400 720 0 0 {name=p19 lab=dp}
C {ipin.sym} -400 760 0 0 {name=p20 lab=dp_b}
C {ipin.sym} -400 800 0 0 {name=p21 lab=dz}
C {ipin.sym} -400 840 0 0 {name=p22 lab=dz_b}
C {ipin.sym} -400 880 0 0 {name=p23 lab=dm}
C {ipin.sym} -400 920 0 0 {name=p24 lab=dm_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bs_p}
T {Cs 0.25 pF, top plate on the summing node} -20 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CFP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=sump}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=bf_p}
T {Cf 0.25 pF, matched to Cs} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MNSP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=bs_p}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {sampling, 100 ohm source plus about 200 ohm} 500 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPSP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l9 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 760 0 0 1 {name=l10 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=bs_p}
C {lab_pin.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MNFP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l13 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1020 0 0 1 {name=l14 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1060 30 0 0 {name=l15 sig_type=std_logic lab=bf_p}
C {lab_pin.sym} 1060 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPFP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l17 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1280 0 0 1 {name=l18 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 sig_type=std_logic lab=bf_p}
C {lab_pin.sym} 1320 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MTP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l21 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1540 0 0 1 {name=l22 sig_type=std_logic lab=ph1e}
C {lab_pin.sym} 1580 30 0 0 {name=l23 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1580 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {top plate, opens first, nmos only; W 16 settles to 0.1 mV at ss. No equaliser: its channel charge cost 0.04% of gain} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNOP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=bf_p}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {feedback, pole above 2 GHz} -20 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPOP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l29 sig_type=std_logic lab=bf_p}
C {lab_pin.sym} 240 200 0 1 {name=l30 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 280 170 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MNDPP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=bs_p}
C {lab_pin.sym} 500 200 0 1 {name=l34 sig_type=std_logic lab=dp}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {DAC select} 500 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPDPP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l37 sig_type=std_logic lab=bs_p}
C {lab_pin.sym} 760 200 0 1 {name=l38 sig_type=std_logic lab=dp_b}
C {lab_pin.sym} 800 170 0 0 {name=l39 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MNDZP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 sig_type=std_logic lab=bs_p}
C {lab_pin.sym} 1020 200 0 1 {name=l42 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1060 230 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPDZP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l45 sig_type=std_logic lab=bs_p}
C {lab_pin.sym} 1280 200 0 1 {name=l46 sig_type=std_logic lab=dz_b}
C {lab_pin.sym} 1320 170 0 0 {name=l47 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MNDMP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l49 sig_type=std_logic lab=bs_p}
C {lab_pin.sym} 1540 200 0 1 {name=l50 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1580 230 0 0 {name=l51 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1580 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 200 0 0 {name=MPDMP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l53 sig_type=std_logic lab=bs_p}
C {lab_pin.sym} 1800 200 0 1 {name=l54 sig_type=std_logic lab=dm_b}
C {lab_pin.sym} 1840 170 0 0 {name=l55 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1840 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CSN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l57 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 430 0 0 {name=l58 sig_type=std_logic lab=bs_n}
T {Cs 0.25 pF, top plate on the summing node} -20 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=CFN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l59 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 260 430 0 0 {name=l60 sig_type=std_logic lab=bf_n}
T {Cf 0.25 pF, matched to Cs} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MNSN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l61 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 500 400 0 1 {name=l62 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 540 430 0 0 {name=l63 sig_type=std_logic lab=bs_n}
C {lab_pin.sym} 540 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {sampling, 100 ohm source plus about 200 ohm} 500 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MPSN L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l65 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 760 400 0 1 {name=l66 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 800 370 0 0 {name=l67 sig_type=std_logic lab=bs_n}
C {lab_pin.sym} 800 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MNFN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l69 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1020 400 0 1 {name=l70 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1060 430 0 0 {name=l71 sig_type=std_logic lab=bf_n}
C {lab_pin.sym} 1060 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPFN L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l73 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1280 400 0 1 {name=l74 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1320 370 0 0 {name=l75 sig_type=std_logic lab=bf_n}
C {lab_pin.sym} 1320 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=MTN L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l77 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1540 400 0 1 {name=l78 sig_type=std_logic lab=ph1e}
C {lab_pin.sym} 1580 430 0 0 {name=l79 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1580 400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {top plate, opens first, nmos only; W 16 settles to 0.1 mV at ss. No equaliser: its channel charge cost 0.04% of gain} 1540 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNON L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l81 sig_type=std_logic lab=bf_n}
C {lab_pin.sym} -20 600 0 1 {name=l82 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 20 630 0 0 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {feedback, pole above 2 GHz} -20 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MPON L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l85 sig_type=std_logic lab=bf_n}
C {lab_pin.sym} 240 600 0 1 {name=l86 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 280 570 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MNDPN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l89 sig_type=std_logic lab=bs_n}
C {lab_pin.sym} 500 600 0 1 {name=l90 sig_type=std_logic lab=dp}
C {lab_pin.sym} 540 630 0 0 {name=l91 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 540 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {DAC select} 500 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MPDPN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l93 sig_type=std_logic lab=bs_n}
C {lab_pin.sym} 760 600 0 1 {name=l94 sig_type=std_logic lab=dp_b}
C {lab_pin.sym} 800 570 0 0 {name=l95 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 800 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MNDZN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l97 sig_type=std_logic lab=bs_n}
C {lab_pin.sym} 1020 600 0 1 {name=l98 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1060 630 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 600 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPDZN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l101 sig_type=std_logic lab=bs_n}
C {lab_pin.sym} 1280 600 0 1 {name=l102 sig_type=std_logic lab=dz_b}
C {lab_pin.sym} 1320 570 0 0 {name=l103 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 600 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 600 0 0 {name=MNDMN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l105 sig_type=std_logic lab=bs_n}
C {lab_pin.sym} 1540 600 0 1 {name=l106 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1580 630 0 0 {name=l107 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1580 600 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=MPDMN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l109 sig_type=std_logic lab=bs_n}
C {lab_pin.sym} 1800 600 0 1 {name=l110 sig_type=std_logic lab=dm_b}
C {lab_pin.sym} 1840 570 0 0 {name=l111 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1840 600 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MNSH L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 800 0 1 {name=l114 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 20 830 0 0 {name=l115 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {output short in phase 1, about 100 ohm so the open-loop ota cannot pull it apart} -20 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MPSH L=0.15 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 800 0 1 {name=l118 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 280 770 0 0 {name=l119 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 800 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {The ph1e switches have no pmos halves. ph1e_b rises before ph1e falls, so a pmos half opens first} -400 -140 0 0 0.15 0.15 {}
T {and its kick reaches the bottom plates before ph1 opens, a 0.3% gain error at tt.} -400 -120 0 0 0.15 0.15 {}
T {capacitor array with bottom-plate sampling and DAC switches} -400 -80 0 0 0.25 0.25 {}
