v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -330 0 0 {name=p3 lab=vinp}
C {ipin.sym} 40 330 0 0 {name=p4 lab=vinn}
C {iopin.sym} 3400 -300 0 0 {name=p5 lab=sump}
C {iopin.sym} 3400 300 0 0 {name=p6 lab=sumn}
C {iopin.sym} 3400 -140 0 0 {name=p7 lab=outp}
C {iopin.sym} 3400 140 0 0 {name=p8 lab=outn}
C {ipin.sym} -300 -260 0 0 {name=p9 lab=vrefp}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=vrefn}
C {ipin.sym} -300 -180 0 0 {name=p11 lab=vcm}
C {ipin.sym} -300 -100 0 0 {name=p13 lab=ph1}
C {ipin.sym} -300 -60 0 0 {name=p14 lab=ph1_b}
C {ipin.sym} -300 60 0 0 {name=p17 lab=ph2}
C {ipin.sym} -300 100 0 0 {name=p18 lab=ph2_b}
C {ipin.sym} -300 140 0 0 {name=p19 lab=dp}
C {ipin.sym} -300 180 0 0 {name=p20 lab=dp_b}
C {ipin.sym} -300 220 0 0 {name=p21 lab=dz}
C {ipin.sym} -300 260 0 0 {name=p22 lab=dz_b}
C {ipin.sym} -300 300 0 0 {name=p23 lab=dm}
C {ipin.sym} -300 340 0 0 {name=p24 lab=dm_b}
N 220 -460 100 -460 {lab=vinp}
N 220 -460 500 -460 {lab=vinp}
N 100 -460 100 -330 {lab=vinp}
N 100 -330 100 -260 {lab=vinp}
N 100 -260 220 -260 {lab=vinp}
N 220 -260 500 -260 {lab=vinp}
N 100 -330 40 -330 {lab=vinp}
N 500 -400 660 -400 {lab=bs_p}
N 660 -400 780 -400 {lab=bs_p}
N 220 -400 500 -400 {lab=bs_p}
N 780 -400 1060 -400 {lab=bs_p}
N 1060 -400 1340 -400 {lab=bs_p}
N 1340 -400 1620 -400 {lab=bs_p}
N 1620 -400 1900 -400 {lab=bs_p}
N 1900 -400 2180 -400 {lab=bs_p}
N 2180 -400 2400 -400 {lab=bs_p}
N 780 -460 920 -460 {lab=vrefp}
N 920 -460 1060 -460 {lab=vrefp}
N 920 -460 920 -490 {lab=vrefp}
N 1340 -460 1480 -460 {lab=vcm}
N 1480 -460 1620 -460 {lab=vcm}
N 1480 -460 1480 -490 {lab=vcm}
N 1900 -460 2040 -460 {lab=vrefn}
N 2040 -460 2180 -460 {lab=vrefn}
N 2040 -460 2040 -490 {lab=vrefn}
N 220 -200 500 -200 {lab=bf_p}
N 500 -200 660 -200 {lab=bf_p}
N 660 -200 780 -200 {lab=bf_p}
N 780 -200 1060 -200 {lab=bf_p}
N 1060 -200 2400 -200 {lab=bf_p}
N 780 -140 1060 -140 {lab=outp}
N 1060 -140 2880 -140 {lab=outp}
N 2880 -140 3160 -140 {lab=outp}
N 3160 -140 3400 -140 {lab=outp}
N 2880 -140 2880 -30 {lab=outp}
N 3160 -140 3160 -30 {lab=outp}
N 2400 -340 2400 -300 {lab=sump}
N 2400 -300 2400 -260 {lab=sump}
N 2400 -300 2720 -300 {lab=sump}
N 2720 -300 3400 -300 {lab=sump}
N 220 460 100 460 {lab=vinn}
N 220 460 500 460 {lab=vinn}
N 100 460 100 330 {lab=vinn}
N 100 330 100 260 {lab=vinn}
N 100 260 220 260 {lab=vinn}
N 220 260 500 260 {lab=vinn}
N 100 330 40 330 {lab=vinn}
N 500 400 660 400 {lab=bs_n}
N 660 400 780 400 {lab=bs_n}
N 220 400 500 400 {lab=bs_n}
N 780 400 1060 400 {lab=bs_n}
N 1060 400 1340 400 {lab=bs_n}
N 1340 400 1620 400 {lab=bs_n}
N 1620 400 1900 400 {lab=bs_n}
N 1900 400 2180 400 {lab=bs_n}
N 2180 400 2400 400 {lab=bs_n}
N 780 460 920 460 {lab=vrefn}
N 920 460 1060 460 {lab=vrefn}
N 920 460 920 490 {lab=vrefn}
N 1340 460 1480 460 {lab=vcm}
N 1480 460 1620 460 {lab=vcm}
N 1480 460 1480 490 {lab=vcm}
N 1900 460 2040 460 {lab=vrefp}
N 2040 460 2180 460 {lab=vrefp}
N 2040 460 2040 490 {lab=vrefp}
N 220 200 500 200 {lab=bf_n}
N 500 200 660 200 {lab=bf_n}
N 660 200 780 200 {lab=bf_n}
N 780 200 1060 200 {lab=bf_n}
N 1060 200 2400 200 {lab=bf_n}
N 780 140 1060 140 {lab=outn}
N 1060 140 2880 140 {lab=outn}
N 2880 140 3160 140 {lab=outn}
N 3160 140 3400 140 {lab=outn}
N 2880 140 2880 30 {lab=outn}
N 3160 140 3160 30 {lab=outn}
N 2400 340 2400 300 {lab=sumn}
N 2400 300 2400 260 {lab=sumn}
N 2400 300 2720 300 {lab=sumn}
N 2720 300 3400 300 {lab=sumn}
N 220 -430 320 -430 {lab=vss}
N 500 -430 600 -430 {lab=vdd}
N 220 -230 320 -230 {lab=vss}
N 500 -230 600 -230 {lab=vdd}
N 780 -170 880 -170 {lab=vss}
N 1060 -170 1160 -170 {lab=vdd}
N 780 -430 880 -430 {lab=vss}
N 1060 -430 1160 -430 {lab=vdd}
N 1340 -430 1440 -430 {lab=vss}
N 1620 -430 1720 -430 {lab=vdd}
N 1900 -430 2000 -430 {lab=vss}
N 2180 -430 2280 -430 {lab=vdd}
N 220 430 320 430 {lab=vss}
N 500 430 600 430 {lab=vdd}
N 220 230 320 230 {lab=vss}
N 500 230 600 230 {lab=vdd}
N 780 170 880 170 {lab=vss}
N 1060 170 1160 170 {lab=vdd}
N 780 430 880 430 {lab=vss}
N 1060 430 1160 430 {lab=vdd}
N 1340 430 1440 430 {lab=vss}
N 1620 430 1720 430 {lab=vdd}
N 1900 430 2000 430 {lab=vss}
N 2180 430 2280 430 {lab=vdd}
N 2880 0 2980 0 {lab=vss}
N 3160 0 3260 0 {lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -370 2 1 {name=CSP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -230 0 0 {name=CFP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -430 0 0 {name=MNSP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -430 2 1 {name=MPSP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -230 0 0 {name=MNFP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -230 2 1 {name=MPFP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -170 0 0 {name=MNOP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -170 2 1 {name=MPOP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -430 2 1 {name=MNDPP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -430 0 0 {name=MPDPP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -430 2 1 {name=MNDZP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -430 0 0 {name=MPDZP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -430 2 1 {name=MNDMP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -430 0 0 {name=MPDMP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 370 0 0 {name=CSN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 230 2 1 {name=CFN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 430 2 1 {name=MNSN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 430 0 0 {name=MPSN L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 230 2 1 {name=MNFN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 230 0 0 {name=MPFN L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 170 2 1 {name=MNON L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 170 0 0 {name=MPON L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 430 0 0 {name=MNDPN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 430 2 1 {name=MPDPN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 430 0 0 {name=MNDZN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 430 2 1 {name=MPDZN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 430 0 0 {name=MNDMN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 430 2 1 {name=MPDMN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 0 0 0 {name=MNSH L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3140 0 2 1 {name=MPSH L=0.15 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 660 -400 0 0 {name=l1 sig_type=std_logic lab=bs_p}
C {lab_pin.sym} 920 -490 0 1 {name=l2 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1480 -490 0 1 {name=l3 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2040 -490 0 1 {name=l4 sig_type=std_logic lab=vrefn}
C {lab_wire.sym} 660 -200 0 0 {name=l5 sig_type=std_logic lab=bf_p}
C {lab_wire.sym} 660 400 0 0 {name=l6 sig_type=std_logic lab=bs_n}
C {lab_pin.sym} 920 490 0 1 {name=l7 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1480 490 0 1 {name=l8 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2040 490 0 1 {name=l9 sig_type=std_logic lab=vrefp}
C {lab_wire.sym} 660 200 0 0 {name=l10 sig_type=std_logic lab=bf_n}
C {lab_pin.sym} 180 -430 0 0 {name=l11 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 320 -430 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -430 0 0 {name=l13 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 600 -430 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -230 0 0 {name=l15 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 320 -230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -230 0 0 {name=l17 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 600 -230 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -170 0 0 {name=l22 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 880 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -170 0 0 {name=l24 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1160 -170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -430 0 0 {name=l26 sig_type=std_logic lab=dp}
C {lab_pin.sym} 880 -430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -430 0 0 {name=l28 sig_type=std_logic lab=dp_b}
C {lab_pin.sym} 1160 -430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -430 0 0 {name=l30 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1440 -430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -430 0 0 {name=l32 sig_type=std_logic lab=dz_b}
C {lab_pin.sym} 1720 -430 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 -430 0 0 {name=l34 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2000 -430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 -430 0 0 {name=l36 sig_type=std_logic lab=dm_b}
C {lab_pin.sym} 2280 -430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 430 0 0 {name=l38 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 320 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 430 0 0 {name=l40 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 600 430 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 230 0 0 {name=l42 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 320 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 230 0 0 {name=l44 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 600 230 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 170 0 0 {name=l49 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 880 170 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 170 0 0 {name=l51 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1160 170 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 430 0 0 {name=l53 sig_type=std_logic lab=dp}
C {lab_pin.sym} 880 430 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 430 0 0 {name=l55 sig_type=std_logic lab=dp_b}
C {lab_pin.sym} 1160 430 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 430 0 0 {name=l57 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1440 430 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 430 0 0 {name=l59 sig_type=std_logic lab=dz_b}
C {lab_pin.sym} 1720 430 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 430 0 0 {name=l61 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2000 430 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 430 0 0 {name=l63 sig_type=std_logic lab=dm_b}
C {lab_pin.sym} 2280 430 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 0 0 0 {name=l65 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2980 0 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 0 0 0 {name=l67 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 3260 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {sampling, 100 ohm source plus about 200 ohm} 160 -530 0 0 0.2 0.2 {}
T {sampling, 100 ohm source plus about 200 ohm} 160 514 0 0 0.2 0.2 {}
T {DAC select} 740 -560 0 0 0.2 0.2 {}
T {DAC select} 740 544 0 0 0.2 0.2 {}
T {Cs 12 x 12 um, 0.29 pF: capacitor mismatch 0.064% at 3 sigma; top plate on the summing node} 2380 -455 0 0 0.2 0.2 {}
T {Cs 12 x 12 um, 0.29 pF: capacitor mismatch 0.064% at 3 sigma; top plate on the summing node} 2380 439 0 0 0.2 0.2 {}
T {Cf 0.29 pF, matched to Cs} 2440 -185 0 0 0.2 0.2 {}
T {Cf 0.29 pF, matched to Cs} 2440 169 0 0 0.2 0.2 {}
T {feedback, pole above 2 GHz} 1240 -185 0 0 0.2 0.2 {}
T {feedback, pole above 2 GHz} 1240 169 0 0 0.2 0.2 {}
T {summing node, to vcmi through top_switch} 2740 -330 0 0 0.2 0.2 {}
T {summing node, to vcmi through top_switch} 2740 314 0 0 0.2 0.2 {}
T {output short in phase 1, about 100 ohm
so the open-loop ota cannot pull it apart} 2905 50 0 0 0.2 0.2 {}
T {input sampling} 160 -600 0 0 0.25 0.25 {}
T {DAC switches} 740 -600 0 0 0.25 0.25 {}
T {feedback switch} 740 -100 0 0 0.25 0.25 {}
T {array} 2340 -500 0 0 0.25 0.25 {}
T {output short} 2900 -100 0 0 0.25 0.25 {}
T {n half, mirrored} 160 570 0 0 0.25 0.25 {}
T {capacitor array with bottom-plate sampling and DAC switches} -400 -760 0 0 0.25 0.25 {}
T {The top plates are switched by the top_switch cell, a bootstrapped nmos pair placed beside the array in the stage.} -400 -710 0 0 0.2 0.2 {}
