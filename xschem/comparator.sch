v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=inn}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=refp}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=refn}
C {opin.sym} -600 -120 0 0 {name=p8 lab=q}
C {opin.sym} -600 -80 0 0 {name=p9 lab=q_b}
C {opin.sym} -600 -40 0 0 {name=p10 lab=done}
T {StrongARM core} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MT L=0.15 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 520 830 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 520 800 0 0 {name=l4 lab=vss}
T {tail, wide for a fast start} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MS1 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l5 lab=xa}
C {lab_pin.sym} 220 630 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 220 600 0 0 {name=l8 lab=vss}
T {pairs sized for offset} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MR1 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l9 lab=xa}
C {lab_pin.sym} 420 630 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 380 600 0 0 {name=l11 lab=refn}
C {lab_pin.sym} 420 600 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MR2 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 620 630 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 580 600 0 0 {name=l15 lab=refp}
C {lab_pin.sym} 620 600 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MS2 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 820 630 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 780 600 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 820 600 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNA L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=outa}
C {lab_pin.sym} 220 430 0 0 {name=l22 lab=xa}
C {lab_pin.sym} 180 400 0 0 {name=l23 lab=outb}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l25 lab=outb}
C {lab_pin.sym} 820 430 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 780 400 0 0 {name=l27 lab=outa}
C {lab_pin.sym} 820 400 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MPA L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l29 lab=outa}
C {lab_pin.sym} 220 170 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=outb}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vdd}
T {lvt, so the winning side recovers early and stays high} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MPB L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=outb}
C {lab_pin.sym} 820 170 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=outa}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l37 lab=outa}
C {lab_pin.sym} 20 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MCB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l41 lab=outb}
C {lab_pin.sym} 1020 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MCXA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l45 lab=xa}
C {lab_pin.sym} 20 370 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MCXB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l49 lab=xb}
C {lab_pin.sym} 1020 370 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=vdd}
T {SR latch and done} 1400 -560 0 0 0.2 0.2 {}
T {Weak pull-ups keep the NAND threshold low, so the common-mode dip of outa and outb never trips it.} 1400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPQ1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1420 -30 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l55 lab=outa}
C {lab_pin.sym} 1420 0 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPQ2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1620 -30 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l59 lab=q_b}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNQ2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1520 230 0 0 {name=l62 lab=nQ}
C {lab_pin.sym} 1480 200 0 0 {name=l63 lab=q_b}
C {lab_pin.sym} 1520 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNQ1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l65 lab=nQ}
C {lab_pin.sym} 1520 430 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=l67 lab=outa}
C {lab_pin.sym} 1520 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPQB1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l69 lab=q_b}
C {lab_pin.sym} 1820 -30 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l71 lab=outb}
C {lab_pin.sym} 1820 0 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPQB2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l73 lab=q_b}
C {lab_pin.sym} 2020 -30 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l75 lab=q}
C {lab_pin.sym} 2020 0 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MNQB2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l77 lab=q_b}
C {lab_pin.sym} 1920 230 0 0 {name=l78 lab=nQB}
C {lab_pin.sym} 1880 200 0 0 {name=l79 lab=q}
C {lab_pin.sym} 1920 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MNQB1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l81 lab=nQB}
C {lab_pin.sym} 1920 430 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1880 400 0 0 {name=l83 lab=outb}
C {lab_pin.sym} 1920 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l85 lab=done}
C {lab_pin.sym} 2220 -30 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l87 lab=outa}
C {lab_pin.sym} 2220 0 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l89 lab=done}
C {lab_pin.sym} 2420 -30 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l91 lab=outb}
C {lab_pin.sym} 2420 0 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MND2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l93 lab=done}
C {lab_pin.sym} 2320 230 0 0 {name=l94 lab=nD}
C {lab_pin.sym} 2280 200 0 0 {name=l95 lab=outb}
C {lab_pin.sym} 2320 200 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l97 lab=nD}
C {lab_pin.sym} 2320 430 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2280 400 0 0 {name=l99 lab=outa}
C {lab_pin.sym} 2320 400 0 0 {name=l100 lab=vss}
