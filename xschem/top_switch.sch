v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=on_b}
C {ipin.sym} -600 -340 0 0 {name=p5 lab=vboot}
C {ipin.sym} 520 -80 0 0 {name=p6 lab=vcmi}
C {iopin.sym} 720 -80 0 0 {name=p7 lab=topp}
C {iopin.sym} 720 80 0 0 {name=p8 lab=topn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MCHG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -270 0 0 {name=CB model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -170 0 0 {name=MCLR L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 -230 0 1 {name=MBOT L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -310 0 1 {name=MTOP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -370 0 0 {name=MPU L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -250 0 0 {name=MPB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -150 0 0 {name=MCAS L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -90 0 0 {name=MOFF L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -60 1 1 {name=MSP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 1 0 {name=MSN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -430 20 -470 {lab=vdd}
N 20 -370 20 -340 {lab=boost}
N 20 -340 20 -300 {lab=boost}
N 20 -400 50 -400 {lab=boost}
N 20 -240 20 -200 {lab=base}
N -160 -260 -160 -290 {lab=vboot}
N -40 -400 -20 -400 {lab=gate}
N -120 -230 -100 -230 {lab=gate}
N 340 -340 340 -310 {lab=pg}
N 340 -310 340 -280 {lab=pg}
N 340 -400 340 -430 {lab=vdd}
N 340 -370 370 -370 {lab=vdd}
N 220 -280 220 -200 {lab=gate}
N 220 -200 400 -200 {lab=gate}
N 400 -200 400 -180 {lab=gate}
N 220 40 600 40 {lab=gate}
N 600 -40 600 40 {lab=gate}
N 520 -80 570 -80 {lab=vcmi}
N 520 80 570 80 {lab=vcmi}
N 630 -80 720 -80 {lab=topp}
N 630 80 720 80 {lab=topn}
N 600 -80 600 -110 {lab=vss}
N 600 80 600 110 {lab=vss}
N 20 -170 50 -170 {lab=vss}
N 340 -250 370 -250 {lab=vss}
N 400 -150 430 -150 {lab=vss}
N 400 -90 430 -90 {lab=vss}
N -160 -230 -190 -230 {lab=vss}
C {lab_pin.sym} 20 -470 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -400 0 0 {name=l3 sig_type=std_logic lab=gate}
C {lab_pin.sym} -100 -230 0 1 {name=l4 sig_type=std_logic lab=gate}
C {lab_pin.sym} -160 -290 3 0 {name=l5 sig_type=std_logic lab=vboot}
C {lab_pin.sym} -190 -230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -430 3 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 -370 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -220 1 0 {name=l11 sig_type=std_logic lab=base}
C {lab_pin.sym} 370 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -150 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 -150 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -90 0 0 {name=l15 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 430 -90 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -170 0 0 {name=l18 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 -140 1 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 50 -170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -110 3 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 110 1 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -370 0 0 {name=l23 sig_type=std_logic lab=on_late}
C {lab_pin.sym} 300 -250 0 0 {name=l24 sig_type=std_logic lab=on_late}
N 20 -340 50 -340 {lab=boost}
N 50 -340 120 -340 {lab=boost}
N 120 -340 200 -340 {lab=boost}
N 200 -340 220 -340 {lab=boost}
N 50 -400 50 -340 {lab=boost}
N 220 -310 200 -310 {lab=boost}
N 200 -310 200 -340 {lab=boost}
N -160 -200 -60 -200 {lab=base}
N -60 -200 20 -200 {lab=base}
N 220 -200 220 -100 {lab=gate}
N 220 -100 220 40 {lab=gate}
N 260 -310 300 -310 {lab=pg}
N 300 -310 340 -310 {lab=pg}
C {lab_wire.sym} 120 -340 0 0 {name=w1 sig_type=std_logic lab=boost}
C {lab_wire.sym} -60 -200 0 0 {name=w2 sig_type=std_logic lab=base}
C {lab_wire.sym} 220 -100 0 0 {name=w3 sig_type=std_logic lab=gate}
C {lab_wire.sym} 300 -310 0 0 {name=w4 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 80 0 0 {name=l99 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 400 -120 0 1 {name=l98 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} -400 20 0 0 {name=MDP1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 110 0 0 {name=MDN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -240 20 0 0 {name=MDP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 110 0 0 {name=MDN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 50 -380 65 {lab=on_late}
N -380 65 -380 80 {lab=on_late}
N -380 65 -330 65 {lab=on_late}
N -330 65 -310 65 {lab=on_late}
N -310 65 -280 65 {lab=on_late}
C {lab_wire.sym} -330 65 0 0 {name=w5 sig_type=std_logic lab=on_late}
N -280 20 -280 65 {lab=on_late}
N -280 65 -280 110 {lab=on_late}
N -280 20 -260 20 {lab=on_late}
N -280 110 -260 110 {lab=on_late}
N -420 20 -440 20 {lab=on_b}
N -440 20 -440 65 {lab=on_b}
N -440 65 -440 110 {lab=on_b}
N -440 110 -420 110 {lab=on_b}
N -220 50 -220 65 {lab=hold}
N -220 65 -220 80 {lab=hold}
N -220 65 -180 65 {lab=hold}
N -380 20 -350 20 {lab=vdd}
N -380 110 -350 110 {lab=vss}
N -220 20 -190 20 {lab=vdd}
N -220 110 -190 110 {lab=vss}
N -380 -10 -380 -30 {lab=vdd}
N -220 -10 -220 -30 {lab=vdd}
N -380 140 -380 160 {lab=vss}
N -220 140 -220 160 {lab=vss}
C {lab_pin.sym} -440 65 0 0 {name=l203 sig_type=std_logic lab=on_b}
C {lab_pin.sym} -180 65 0 1 {name=l204 sig_type=std_logic lab=hold}
C {lab_pin.sym} -350 20 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -350 110 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} -190 20 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -190 110 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -30 3 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -30 3 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 160 1 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 160 1 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -30 0 0 {name=MOFF2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 -30 430 -30 {lab=vss}
C {lab_pin.sym} 360 -30 0 0 {name=l213 sig_type=std_logic lab=hold}
C {lab_pin.sym} 430 -30 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 1 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -60 0 1 {name=l217 sig_type=std_logic lab=mid2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -310 95 0 0 {name=CD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -310 125 1 0 {name=l216 sig_type=std_logic lab=vss}
T {MSP, MSN 2 um lvt, gate boosted: tau 0.38 ns (copy) and 0.68 ns (summing nodes) at ss; the charge splits evenly where the bottom-plate switches are flat} -600 220 0 0 0.2 0.2 {}
T {MCHG: charges CB to vdd while off, shut by the boosted gate while on} -600 250 0 0 0.2 0.2 {}
T {CB 6 x 6 um (76 fF): about eight times the gate node, gate near vboot + 0.8 vdd} -600 280 0 0 0.2 0.2 {}
T {MTOP: passes the boosted plate to the gate, n-well on the plate} -600 310 0 0 0.2 0.2 {}
T {MPU, MPB on on_late: MTOP gate at vdd while off, at the plate bottom while on; on the late edge so pg does not overshoot at ff} -600 340 0 0 0.2 0.2 {}
T {MBOT: plate bottom to vboot while on} -600 370 0 0 0.2 0.2 {}
T {MCLR 2 um on hold: plate bottom held at vss while the plate shares charge with the gate} -600 400 0 0 0.2 0.2 {}
T {MCAS: cascode on vdd keeps MOFF within 1.98 V while the gate is boosted; MOFF 0.5 um: less kick into the gate as on_b falls} -600 430 0 0 0.2 0.2 {}
T {MOFF2 on hold: gate released only after the plate bottom is let go} -600 460 0 0 0.2 0.2 {}
T {MDP1 weak and CD 2 x 2 um: hold falls about 0.3 ns after on_b, a floating bottom went to -0.45 V} -600 490 0 0 0.2 0.2 {}
