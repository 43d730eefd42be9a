v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=top}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=bot}
C {opin.sym} -600 -320 0 0 {name=p3 lab=thi}
C {opin.sym} -600 -280 0 0 {name=p4 lab=tlo}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
T {Unit resistors} 0 -300 0 0 0.2 0.2 {}
T {Eight equal units of about 5 kohm, W 1 um and L 14.2 um.} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bot}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=n2}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=tlo}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=n2}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=n4}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=tlo}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=thi}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=n4}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R6 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l16 lab=n6}
C {lab_pin.sym} 1000 30 0 0 {name=l17 lab=thi}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R7 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=n7}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=n6}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R8 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l22 lab=top}
C {lab_pin.sym} 1400 30 0 0 {name=l23 lab=n7}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=vss}
T {Tap caps} 0 300 0 0 0.2 0.2 {}
T {0.5 pF each against kickback from both comparators.} 0 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l25 lab=thi}
C {lab_pin.sym} 200 530 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l27 lab=tlo}
C {lab_pin.sym} 400 530 0 0 {name=l28 lab=vss}
