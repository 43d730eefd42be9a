v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 -30 260 -80 {lab=vdd}
N 420 -30 420 -80 {lab=vdd}
N 80 220 80 -80 {lab=vdd}
N 80 -80 260 -80 {lab=vdd}
N 260 -80 420 -80 {lab=vdd}
N 420 -80 600 -80 {lab=vdd}
N 220 0 200 0 {lab=clk}
N 420 30 420 80 {lab=outa}
N 420 80 420 170 {lab=outa}
N 460 0 460 120 {lab=outb}
N 460 120 460 200 {lab=outb}
N 80 280 80 320 {lab=xa}
N 80 320 260 320 {lab=xa}
N 260 320 420 320 {lab=xa}
N 420 230 420 320 {lab=xa}
N 260 370 260 320 {lab=xa}
N 420 370 420 320 {lab=xa}
N 260 430 260 480 {lab=tail}
N 260 480 420 480 {lab=tail}
N 420 480 600 480 {lab=tail}
N 420 430 420 480 {lab=tail}
N 460 400 490 400 {lab=refn}
N 940 -30 940 -80 {lab=vdd}
N 780 -30 780 -80 {lab=vdd}
N 1120 220 1120 -80 {lab=vdd}
N 1120 -80 940 -80 {lab=vdd}
N 940 -80 780 -80 {lab=vdd}
N 780 -80 600 -80 {lab=vdd}
N 980 0 1000 0 {lab=clk}
N 780 30 780 120 {lab=outb}
N 780 120 780 170 {lab=outb}
N 740 0 740 80 {lab=outa}
N 740 80 740 200 {lab=outa}
N 1120 280 1120 320 {lab=xb}
N 1120 320 940 320 {lab=xb}
N 940 320 780 320 {lab=xb}
N 780 230 780 320 {lab=xb}
N 940 370 940 320 {lab=xb}
N 780 370 780 320 {lab=xb}
N 940 430 940 480 {lab=tail}
N 940 480 780 480 {lab=tail}
N 780 480 600 480 {lab=tail}
N 780 430 780 480 {lab=tail}
N 740 400 710 400 {lab=refp}
N 260 30 260 80 {lab=outa}
N 260 80 420 80 {lab=outa}
N 420 80 740 80 {lab=outa}
N 940 30 940 120 {lab=outb}
N 940 120 780 120 {lab=outb}
N 780 120 460 120 {lab=outb}
N 0 400 220 400 {lab=inp}
N 0 -80 80 -80 {lab=vdd}
N 980 400 1010 400 {lab=inn}
N 600 480 600 505 {lab=tail}
N 600 505 600 530 {lab=tail}
N 0 580 540 580 {lab=clk}
N 540 580 540 560 {lab=clk}
N 540 560 560 560 {lab=clk}
N 600 590 600 640 {lab=vss}
N 600 640 0 640 {lab=vss}
N 1420 -30 1420 -60 {lab=vdd}
N 1600 -30 1600 -60 {lab=vdd}
N 1420 0 1510 0 {lab=vdd}
N 1510 0 1600 0 {lab=vdd}
N 1510 -60 1510 0 {lab=vdd}
N 1420 30 1420 60 {lab=q}
N 1420 60 1510 60 {lab=q}
N 1510 60 1600 60 {lab=q}
N 1600 60 1600 30 {lab=q}
N 1510 60 1510 95 {lab=q}
N 1510 95 1510 130 {lab=q}
N 1510 190 1510 210 {lab=nQ}
N 1510 210 1510 230 {lab=nQ}
N 1380 0 1380 130 {lab=outa}
N 1380 130 1380 260 {lab=outa}
N 1380 260 1470 260 {lab=outa}
N 1640 0 1640 80 {lab=q_b}
N 1640 80 1640 160 {lab=q_b}
N 1640 160 1550 160 {lab=q_b}
N 1510 290 1510 320 {lab=vss}
N 1820 -30 1820 -60 {lab=vdd}
N 2000 -30 2000 -60 {lab=vdd}
N 1820 0 1910 0 {lab=vdd}
N 1910 0 2000 0 {lab=vdd}
N 1910 -60 1910 0 {lab=vdd}
N 1820 30 1820 60 {lab=q_b}
N 1820 60 1910 60 {lab=q_b}
N 1910 60 2000 60 {lab=q_b}
N 2000 60 2000 30 {lab=q_b}
N 1910 60 1910 95 {lab=q_b}
N 1910 95 1910 130 {lab=q_b}
N 1910 190 1910 210 {lab=nQB}
N 1910 210 1910 230 {lab=nQB}
N 1780 0 1780 130 {lab=outb}
N 1780 130 1780 260 {lab=outb}
N 1780 260 1870 260 {lab=outb}
N 2040 0 2040 80 {lab=q}
N 2040 80 2040 160 {lab=q}
N 2040 160 1950 160 {lab=q}
N 1910 290 1910 320 {lab=vss}
N 2220 -30 2220 -60 {lab=vdd}
N 2400 -30 2400 -60 {lab=vdd}
N 2220 0 2310 0 {lab=vdd}
N 2310 0 2400 0 {lab=vdd}
N 2310 -60 2310 0 {lab=vdd}
N 2220 30 2220 60 {lab=done}
N 2220 60 2310 60 {lab=done}
N 2310 60 2400 60 {lab=done}
N 2400 60 2400 30 {lab=done}
N 2310 60 2310 95 {lab=done}
N 2310 95 2310 130 {lab=done}
N 2310 190 2310 210 {lab=nD}
N 2310 210 2310 230 {lab=nD}
N 2180 0 2180 130 {lab=outa}
N 2180 130 2180 260 {lab=outa}
N 2180 260 2270 260 {lab=outa}
N 2440 0 2440 80 {lab=outb}
N 2440 80 2440 160 {lab=outb}
N 2440 160 2350 160 {lab=outb}
N 2310 290 2310 320 {lab=vss}
N 1420 -60 1510 -60 {lab=vdd}
N 1510 -60 1600 -60 {lab=vdd}
N 1600 -60 1820 -60 {lab=vdd}
N 1820 -60 1910 -60 {lab=vdd}
N 1910 -60 2000 -60 {lab=vdd}
N 2000 -60 2220 -60 {lab=vdd}
N 2220 -60 2310 -60 {lab=vdd}
N 2310 -60 2400 -60 {lab=vdd}
N 1510 320 1910 320 {lab=vss}
N 1910 320 2310 320 {lab=vss}
C {iopin.sym} 0 -80 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 640 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 580 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 400 0 0 {name=p4 lab=inp}
C {ipin.sym} -160 720 0 0 {name=p5 lab=inn}
C {ipin.sym} -160 760 0 0 {name=p6 lab=refp}
C {ipin.sym} -160 800 0 0 {name=p7 lab=refn}
C {opin.sym} 2600 60 0 0 {name=p8 lab=q}
C {opin.sym} 2600 100 0 0 {name=p9 lab=q_b}
C {opin.sym} 2600 140 0 0 {name=p10 lab=done}
T {StrongARM core} 40 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MCA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 1 {name=MPA L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 1 {name=MNA L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 60 250 0 0 {name=MCXA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=MS1 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 400 0 1 {name=MR1 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 250 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 400 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 250 0 0 {name=l8 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 320 0 0 {name=l9 sig_type=std_logic lab=xa}
C {lab_pin.sym} 490 400 0 1 {name=l10 sig_type=std_logic lab=refn}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 1 {name=MCB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=MPB L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 250 0 1 {name=MCXB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 400 0 1 {name=MS2 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 400 0 0 {name=MR2 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 250 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 400 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1160 250 0 1 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1120 320 0 1 {name=l19 sig_type=std_logic lab=xb}
C {lab_pin.sym} 710 400 0 0 {name=l20 sig_type=std_logic lab=refp}
C {lab_pin.sym} 260 80 0 0 {name=l21 sig_type=std_logic lab=outa}
C {lab_pin.sym} 940 120 0 1 {name=l22 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1010 400 0 1 {name=l23 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 580 560 0 0 {name=MT L=0.15 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 505 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 560 0 1 {name=l25 sig_type=std_logic lab=vss}
T {tail, wide for a fast start} 640 600 0 0 0.2 0.2 {}
T {pairs sized for offset} 80 440 0 0 0.2 0.2 {}
T {lvt, so the winning side recovers early and stays high} 300 -150 0 0 0.2 0.2 {}
T {SR latch and done} 1340 -180 0 0 0.3 0.3 {}
T {Weak pull-ups keep the NAND threshold low, so the common-mode dip of outa and outb never trips it.} 1340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPQ1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 1 {name=MPQ2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1530 160 0 1 {name=MNQ2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1490 260 0 0 {name=MNQ1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1510 95 0 1 {name=l26 sig_type=std_logic lab=q}
C {lab_pin.sym} 1510 210 0 1 {name=l27 sig_type=std_logic lab=nQ}
C {lab_pin.sym} 1380 130 0 0 {name=l28 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1640 80 0 1 {name=l29 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1510 160 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1510 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPQB1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 1 {name=MPQB2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1930 160 0 1 {name=MNQB2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1890 260 0 0 {name=MNQB1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1910 95 0 1 {name=l32 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1910 210 0 1 {name=l33 sig_type=std_logic lab=nQB}
C {lab_pin.sym} 1780 130 0 0 {name=l34 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2040 80 0 1 {name=l35 sig_type=std_logic lab=q}
C {lab_pin.sym} 1910 160 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1910 260 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 0 0 1 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2330 160 0 1 {name=MND2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2290 260 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2310 95 0 1 {name=l38 sig_type=std_logic lab=done}
C {lab_pin.sym} 2310 210 0 1 {name=l39 sig_type=std_logic lab=nD}
C {lab_pin.sym} 2180 130 0 0 {name=l40 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2440 80 0 1 {name=l41 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2310 160 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2310 260 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -60 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1510 320 0 0 {name=l45 sig_type=std_logic lab=vss}
