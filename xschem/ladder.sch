v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 0 -60 0 {lab=vss}
N -20 100 -60 100 {lab=vss}
N -20 200 -60 200 {lab=vss}
N -20 300 -60 300 {lab=vss}
N -20 400 -60 400 {lab=vss}
N -20 500 -60 500 {lab=vss}
N -20 600 -60 600 {lab=vss}
N -20 700 -60 700 {lab=vss}
N 0 30 0 50 {lab=n7}
N 0 50 0 70 {lab=n7}
N 0 130 0 150 {lab=n6}
N 0 150 0 170 {lab=n6}
N 0 230 0 250 {lab=thi}
N 0 250 0 270 {lab=thi}
N 0 330 0 350 {lab=n4}
N 0 350 0 370 {lab=n4}
N 0 430 0 450 {lab=tlo}
N 0 450 0 470 {lab=tlo}
N 0 530 0 550 {lab=n2}
N 0 550 0 570 {lab=n2}
N 0 630 0 650 {lab=n1}
N 0 650 0 670 {lab=n1}
N -60 0 -60 100 {lab=vss}
N -60 100 -60 200 {lab=vss}
N -60 200 -60 300 {lab=vss}
N -60 300 -60 350 {lab=vss}
N -60 350 -60 400 {lab=vss}
N -60 400 -60 500 {lab=vss}
N -60 500 -60 600 {lab=vss}
N -60 600 -60 700 {lab=vss}
N -120 350 -60 350 {lab=vss}
N 0 -30 0 -60 {lab=top}
N 0 -60 -120 -60 {lab=top}
N 0 730 0 760 {lab=bot}
N 0 760 -120 760 {lab=bot}
N 0 250 160 250 {lab=thi}
N 160 250 260 250 {lab=thi}
N 0 450 160 450 {lab=tlo}
N 160 450 260 450 {lab=tlo}
N 160 310 160 330 {lab=vss}
N 160 510 160 530 {lab=vss}
C {ipin.sym} -120 -60 0 0 {name=p1 lab=top}
C {ipin.sym} -120 760 0 0 {name=p2 lab=bot}
C {opin.sym} 260 250 0 0 {name=p3 lab=thi}
C {opin.sym} 260 450 0 0 {name=p4 lab=tlo}
C {iopin.sym} -120 350 0 1 {name=p5 lab=vss}
T {Unit resistors} 120 40 0 0 0.2 0.2 {}
T {Eight equal units of about 5 kohm, W 1 um and L 14.2 um.} 120 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R8 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R7 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R6 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R5 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R4 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R3 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R2 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R1 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 0 {name=l1 sig_type=std_logic lab=n7}
C {lab_pin.sym} 0 150 0 0 {name=l2 sig_type=std_logic lab=n6}
C {lab_pin.sym} 0 350 0 0 {name=l3 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 550 0 0 {name=l4 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 650 0 0 {name=l5 sig_type=std_logic lab=n1}
T {Tap caps} 120 560 0 0 0.2 0.2 {}
T {0.5 pF each against kickback from both comparators.} 120 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 280 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 480 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 330 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 530 0 1 {name=l7 sig_type=std_logic lab=vss}
