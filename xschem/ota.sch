v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -3960 -410 0 0 {name=p1 lab=vdd}
C {iopin.sym} -3960 60 0 0 {name=p2 lab=vss}
C {ipin.sym} -320 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} 320 -60 0 1 {name=p4 lab=inn}
C {opin.sym} 80 -310 0 1 {name=p5 lab=outp}
C {opin.sym} -80 -310 0 0 {name=p6 lab=outn}
C {ipin.sym} -350 500 0 0 {name=p7 lab=cmc}
C {opin.sym} -1460 -120 0 0 {name=p8 lab=cmbias}
C {ipin.sym} -3980 -60 0 0 {name=p9 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} -3900 0 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 140 0 0 {name=MT1A L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -330 140 0 0 {name=MT1B L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 140 0 1 {name=MT1C L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 330 140 0 1 {name=MT1D L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 320 0 0 {name=MT2A L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -330 320 0 0 {name=MT2B L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 320 0 1 {name=MT2C L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 330 320 0 1 {name=MT2D L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 500 0 0 {name=MT3A L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -330 500 0 0 {name=MT3B L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 500 0 1 {name=MT3C L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 330 500 0 1 {name=MT3D L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -60 0 0 {name=M1 L=0.25 W=72 nf=8 mult=1 ad=10.44 pd=74.32 as=13.05 ps=92.9 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 1 {name=M2 L=0.25 W=72 nf=8 mult=1 ad=10.44 pd=74.32 as=13.05 ps=92.9 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -220 0 0 {name=MC1 L=0.3 W=64 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -220 0 1 {name=MC2 L=0.3 W=64 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -400 0 0 {name=MC3 L=0.35 W=100 nf=4 mult=1 ad=14.5 pd=101.16 as=21.75 ps=151.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 1 {name=MC4 L=0.35 W=100 nf=4 mult=1 ad=14.5 pd=101.16 as=21.75 ps=151.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -560 0 0 {name=ML1 L=1 W=240 nf=1 mult=1 ad=69.6 pd=480.58 as=69.6 ps=480.58 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -560 0 1 {name=ML2 L=1 W=240 nf=1 mult=1 ad=69.6 pd=480.58 as=69.6 ps=480.58 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -280 0 1 {name=CL1 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -280 0 0 {name=CL2 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -3680 -350 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -3680 0 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -3460 -350 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -3460 0 0 0 {name=MB4 L=3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2800 -350 0 0 {name=MB5 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2800 0 0 0 {name=MB6 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2360 -200 0 0 {name=MB7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2360 0 0 0 {name=MB8 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2140 -200 0 0 {name=MB9 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2140 -350 0 0 {name=MB10 L=1 W=9.4118 nf=1 mult=1 ad=2.7294 pd=19.4035 as=2.7294 ps=19.4035 nrd=0.0308 nrs=0.0308 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2140 0 0 0 {name=MB11 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -3240 -350 0 0 {name=MB12 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1920 -350 0 0 {name=MB13 L=1 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1920 -200 0 0 {name=MB14 L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1920 -50 0 0 {name=MB15A L=0.25 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1680 -50 0 1 {name=MB15B L=0.25 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1920 100 0 0 {name=MB16A L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1750 100 0 0 {name=MB16B L=1 W=5.37 nf=2 mult=1 ad=0.7786 pd=5.95 as=1.5573 ps=11.9 nrd=0.108 nrs=0.108 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1520 100 0 0 {name=MB17 L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2580 -350 0 0 {name=MB20 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2580 0 0 0 {name=MB21 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -3020 0 0 0 {name=MB18 L=2 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -3020 -350 0 0 {name=MB19 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2340 -350 0 0 {name=R1 W=0.35 L=28.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -3220 -150 0 0 {name=R2 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -940 60 0 0 {name=MNA1 L=1 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1040 210 0 0 {name=MNA2 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 210 0 1 {name=MNA3 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 510 0 1 {name=MNA4 L=2 W=2.6 nf=1 mult=1 ad=0.754 pd=5.78 as=0.754 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -640 510 0 0 {name=MNA5 L=2 W=2.6 nf=1 mult=1 ad=0.754 pd=5.78 as=0.754 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 360 0 1 {name=MNA6 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -640 360 0 0 {name=MNA7 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 60 0 1 {name=MNA8 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 60 0 0 {name=MNA9 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -550 130 2 0 {name=C1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 60 0 1 {name=MNB1 L=1 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 210 0 1 {name=MNB2 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 210 0 0 {name=MNB3 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 510 0 0 {name=MNB4 L=2 W=2.6 nf=1 mult=1 ad=0.754 pd=5.78 as=0.754 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 510 0 1 {name=MNB5 L=2 W=2.6 nf=1 mult=1 ad=0.754 pd=5.78 as=0.754 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MNB6 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 360 0 1 {name=MNB7 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 60 0 0 {name=MNB8 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 60 0 1 {name=MNB9 L=1.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 130 2 1 {name=C2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -940 -220 0 0 {name=MPA1 L=1 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1040 -370 0 0 {name=MPA2 L=0.5 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 -370 0 1 {name=MPA3 L=0.5 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -670 0 1 {name=MPA4 L=1.5 W=30 nf=2 mult=1 ad=4.35 pd=30.58 as=8.7 ps=61.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 -670 0 0 {name=MPA5 L=1.5 W=30 nf=2 mult=1 ad=4.35 pd=30.58 as=8.7 ps=61.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -520 0 1 {name=MPA6 L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 -520 0 0 {name=MPA7 L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -220 0 1 {name=MPA8 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -640 -220 0 0 {name=MPA9 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -550 -290 0 0 {name=C3 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 -220 0 1 {name=MPB1 L=1 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -370 0 1 {name=MPB2 L=0.5 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -370 0 0 {name=MPB3 L=0.5 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -670 0 0 {name=MPB4 L=1.5 W=30 nf=2 mult=1 ad=4.35 pd=30.58 as=8.7 ps=61.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -670 0 1 {name=MPB5 L=1.5 W=30 nf=2 mult=1 ad=4.35 pd=30.58 as=8.7 ps=61.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -520 0 0 {name=MPB6 L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -520 0 1 {name=MPB7 L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=MPB8 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -220 0 1 {name=MPB9 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -290 0 1 {name=C4 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {n booster tail, 60 uA} -910 82 0 0 0.2 0.2 {}
T {long sink, fold plus half tail} -1230 532 0 1 0.2 0.2 {}
T {mirror, L 1.5 for gain} -1230 82 0 1 0.2 0.2 {}
T {n booster ugf 1.5 x loop ugf} -630 244 0 1 0.2 0.2 {}
T {p booster tail, 60 uA} -910 -198 0 0 0.2 0.2 {}
T {long source, fold plus half tail} -1230 -648 0 1 0.2 0.2 {}
T {p booster ugf 1.5 x loop ugf} -630 -416 0 1 0.2 0.2 {}
T {input pair, wide for tail headroom} -270 -38 0 0 0.2 0.2 {}
T {nmos cascode, room at ff low swing} -270 -198 0 0 0.2 0.2 {}
T {pmos cascode, short and wide for ff swing} -270 -378 0 0 0.2 0.2 {}
T {load, nf 1 to match MB13} -270 -538 0 0 0.2 0.2 {}
T {1.6 pF load, sets noise bandwidth} -20 -345 0 1 0.2 0.2 {}
T {n booster tail, 60 uA} 910 82 0 1 0.2 0.2 {}
T {long sink, fold plus half tail} 1230 532 0 0 0.2 0.2 {}
T {mirror, L 1.5 for gain} 1230 82 0 0 0.2 0.2 {}
T {n booster ugf 1.5 x loop ugf} 630 244 0 0 0.2 0.2 {}
T {p booster tail, 60 uA} 910 -198 0 1 0.2 0.2 {}
T {long source, fold plus half tail} 1230 -648 0 0 0.2 0.2 {}
T {p booster ugf 1.5 x loop ugf} 630 -416 0 0 0.2 0.2 {}
T {input pair, wide for tail headroom} 270 -38 0 1 0.2 0.2 {}
T {nmos cascode, room at ff low swing} 270 -198 0 1 0.2 0.2 {}
T {pmos cascode, short and wide for ff swing} 270 -378 0 1 0.2 0.2 {}
T {load, nf 1 to match MB13} 270 -538 0 1 0.2 0.2 {}
T {1.6 pF load, sets noise bandwidth} 20 -345 0 0 0.2 0.2 {}
T {fixed tail unit, nf 2 to match MB16} -160 1160 0 0 0.2 0.2 {}
T {bias diode, 10 uA from the bias cell} -3870 22 0 0 0.2 0.2 {}
T {raises vcnb for sink headroom} -3430 22 0 0 0.2 0.2 {}
T {sets bpaf for source headroom} -2770 -328 0 0 0.2 0.2 {}
T {replica load, a sixth of ML} -1890 -328 0 0 0.2 0.2 {}
T {replica input, a sixth of M1} -1890 -28 0 0 0.2 0.2 {}
T {replica fixed tail} -1890 122 0 0 0.2 0.2 {}
T {trimmed for refn current, out cm 0} -1720 122 0 0 0.2 0.2 {}
T {replica cmfb tail} -1490 122 0 0 0.2 0.2 {}
T {source bias, high Vov} -2550 -328 0 0 0.2 0.2 {}
T {sink bias, high Vov} -2990 22 0 0 0.2 0.2 {}
T {refp 0.3 V below vdd} -2310 -328 0 0 0.2 0.2 {}
T {refn above tail} -3190 -128 0 0 0.2 0.2 {}
T {Bias} -3960 -520 0 0 0.5 0.5 {}
T {Replica, sets cmbias} -1960 -520 0 0 0.5 0.5 {}
T {Telescopic core} -150 -720 0 0 0.5 0.5 {}
T {Tail, eighteen units} -160 1120 0 0 0.4 0.4 {}
T {P booster A (gpa)} -1260 -800 0 0 0.4 0.4 {}
T {N booster A (gna)} -1260 620 0 0 0.4 0.4 {}
T {P booster B (gpb)} 700 -800 0 0 0.4 0.4 {}
T {N booster B (gnb)} 700 620 0 0 0.4 0.4 {}
C {lab_pin.sym} -1260 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -960 60 0 0 {name=l2 sig_type=std_logic lab=vpbb}
C {lab_pin.sym} -1020 210 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 210 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1060 210 0 0 {name=l5 sig_type=std_logic lab=refn}
C {lab_pin.sym} -550 20 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 360 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 360 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 360 0 1 {name=l9 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} -660 360 0 0 {name=l10 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} -1180 510 0 1 {name=l11 sig_type=std_logic lab=vnl}
C {lab_pin.sym} -660 510 0 0 {name=l12 sig_type=std_logic lab=vnl}
C {lab_pin.sym} -1260 570 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 180 0 1 {name=l14 sig_type=std_logic lab=bnat}
C {lab_pin.sym} -1100 435 0 0 {name=l15 sig_type=std_logic lab=bnaf1}
C {lab_pin.sym} -740 435 0 1 {name=l16 sig_type=std_logic lab=bnaf2}
C {lab_pin.sym} -1100 120 0 1 {name=l17 sig_type=std_logic lab=bnad}
C {lab_pin.sym} -1260 -160 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -960 -220 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1020 -370 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 -370 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1060 -370 0 0 {name=l22 sig_type=std_logic lab=refp}
C {lab_pin.sym} -550 -180 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 -520 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -520 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 -520 0 1 {name=l26 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} -660 -520 0 0 {name=l27 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} -1180 -670 0 1 {name=l28 sig_type=std_logic lab=vpl}
C {lab_pin.sym} -660 -670 0 0 {name=l29 sig_type=std_logic lab=vpl}
C {lab_pin.sym} -1260 -730 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 -340 0 1 {name=l31 sig_type=std_logic lab=bpat}
C {lab_pin.sym} -1100 -595 0 0 {name=l32 sig_type=std_logic lab=bpaf1}
C {lab_pin.sym} -740 -595 0 1 {name=l33 sig_type=std_logic lab=bpaf2}
C {lab_pin.sym} -1100 -280 0 1 {name=l34 sig_type=std_logic lab=bpad}
C {lab_pin.sym} -320 -560 0 0 {name=l35 sig_type=std_logic lab=vpb}
C {lab_pin.sym} -280 -400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -230 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -220 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -480 0 1 {name=l40 sig_type=std_logic lab=ya}
C {lab_pin.sym} -280 -140 0 1 {name=l41 sig_type=std_logic lab=xa}
C {lab_pin.sym} -500 -80 0 0 {name=l42 sig_type=std_logic lab=gna}
C {lab_pin.sym} -460 -360 0 1 {name=l43 sig_type=std_logic lab=gpa}
C {lab_pin.sym} 1260 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 60 0 1 {name=l45 sig_type=std_logic lab=vpbb}
C {lab_pin.sym} 1020 210 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 210 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 210 0 1 {name=l48 sig_type=std_logic lab=refn}
C {lab_pin.sym} 550 20 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 360 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 360 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 360 0 0 {name=l52 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 660 360 0 1 {name=l53 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 1180 510 0 0 {name=l54 sig_type=std_logic lab=vnl}
C {lab_pin.sym} 660 510 0 1 {name=l55 sig_type=std_logic lab=vnl}
C {lab_pin.sym} 1260 570 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 180 0 0 {name=l57 sig_type=std_logic lab=bnbt}
C {lab_pin.sym} 1100 435 0 1 {name=l58 sig_type=std_logic lab=bnbf1}
C {lab_pin.sym} 740 435 0 0 {name=l59 sig_type=std_logic lab=bnbf2}
C {lab_pin.sym} 1100 120 0 0 {name=l60 sig_type=std_logic lab=bnbd}
C {lab_pin.sym} 1260 -160 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -220 0 1 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 -370 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -370 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -370 0 1 {name=l65 sig_type=std_logic lab=refp}
C {lab_pin.sym} 550 -180 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -520 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -520 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -520 0 0 {name=l69 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} 660 -520 0 1 {name=l70 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} 1180 -670 0 0 {name=l71 sig_type=std_logic lab=vpl}
C {lab_pin.sym} 660 -670 0 1 {name=l72 sig_type=std_logic lab=vpl}
C {lab_pin.sym} 1260 -730 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -340 0 0 {name=l74 sig_type=std_logic lab=bpbt}
C {lab_pin.sym} 1100 -595 0 1 {name=l75 sig_type=std_logic lab=bpbf1}
C {lab_pin.sym} 740 -595 0 0 {name=l76 sig_type=std_logic lab=bpbf2}
C {lab_pin.sym} 1100 -280 0 0 {name=l77 sig_type=std_logic lab=bpbd}
C {lab_pin.sym} 320 -560 0 1 {name=l78 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 280 -400 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -230 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -220 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -60 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -480 0 0 {name=l83 sig_type=std_logic lab=yb}
C {lab_pin.sym} 280 -140 0 0 {name=l84 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 -80 0 1 {name=l85 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 460 -360 0 0 {name=l86 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 0 -650 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 140 0 0 {name=l88 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -350 140 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 170 140 0 1 {name=l90 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 350 140 0 1 {name=l91 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 320 0 0 {name=l93 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -350 320 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 170 320 0 1 {name=l95 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 350 320 0 1 {name=l96 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 380 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 500 0 0 {name=l98 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 170 500 0 1 {name=l99 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 350 500 0 1 {name=l100 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -380 560 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 60 0 0 {name=l102 sig_type=std_logic lab=tail}
C {lab_pin.sym} -3700 0 0 0 {name=l103 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -3660 -150 0 1 {name=l104 sig_type=std_logic lab=vpbb}
C {lab_pin.sym} -3480 -350 0 0 {name=l105 sig_type=std_logic lab=vpbb}
C {lab_pin.sym} -3440 -150 0 1 {name=l106 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} -3040 -350 0 0 {name=l107 sig_type=std_logic lab=vpbb}
C {lab_pin.sym} -3000 -150 0 1 {name=l108 sig_type=std_logic lab=vnl}
C {lab_pin.sym} -2820 0 0 0 {name=l109 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -2780 -150 0 1 {name=l110 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} -2600 0 0 0 {name=l111 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -2560 -150 0 1 {name=l112 sig_type=std_logic lab=vpl}
C {lab_pin.sym} -3260 -350 0 0 {name=l113 sig_type=std_logic lab=vpbb}
C {lab_pin.sym} -3220 -250 0 1 {name=l114 sig_type=std_logic lab=refn}
C {lab_pin.sym} -3220 -80 0 1 {name=l115 sig_type=std_logic lab=rn}
C {lab_pin.sym} -3240 -150 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2360 -350 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2340 -280 0 1 {name=l118 sig_type=std_logic lab=refp}
C {lab_pin.sym} -2340 -200 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2380 0 0 0 {name=l120 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -2340 -80 0 1 {name=l121 sig_type=std_logic lab=vpbc}
C {lab_pin.sym} -2160 -350 0 0 {name=l122 sig_type=std_logic lab=vpb}
C {lab_pin.sym} -2160 -200 0 0 {name=l123 sig_type=std_logic lab=vpbc}
C {lab_pin.sym} -2120 -200 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2160 0 0 0 {name=l125 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -2120 -100 0 1 {name=l126 sig_type=std_logic lab=vpb}
C {lab_pin.sym} -2120 -280 0 1 {name=l127 sig_type=std_logic lab=rb}
C {lab_pin.sym} -1940 -350 0 0 {name=l128 sig_type=std_logic lab=vpb}
C {lab_pin.sym} -1940 -200 0 0 {name=l129 sig_type=std_logic lab=vpbc}
C {lab_pin.sym} -1900 -200 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1900 -280 0 1 {name=l131 sig_type=std_logic lab=rc}
C {lab_pin.sym} -1840 20 0 1 {name=l132 sig_type=std_logic lab=rz}
C {lab_pin.sym} -1940 -50 0 0 {name=l133 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1660 -50 0 1 {name=l134 sig_type=std_logic lab=inn}
C {lab_pin.sym} -1900 -50 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1700 -50 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1940 100 0 0 {name=l137 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1770 100 0 0 {name=l138 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1960 160 0 0 {name=l139 sig_type=std_logic lab=vss}
N -1220 0 -1220 30 {lab=vdd}
N -1220 30 -1220 60 {lab=vdd}
N -920 0 -920 30 {lab=vdd}
N -920 30 -920 60 {lab=vdd}
N -620 0 -620 30 {lab=vdd}
N -620 30 -620 60 {lab=vdd}
N -1260 0 -1220 0 {lab=vdd}
N -1220 0 -920 0 {lab=vdd}
N -920 0 -620 0 {lab=vdd}
N -920 90 -920 180 {lab=bnat}
N -1020 180 -920 180 {lab=bnat}
N -920 180 -820 180 {lab=bnat}
N -1220 390 -1220 435 {lab=bnaf1}
N -1220 435 -1220 480 {lab=bnaf1}
N -1020 240 -1020 435 {lab=bnaf1}
N -1220 435 -1100 435 {lab=bnaf1}
N -1100 435 -1020 435 {lab=bnaf1}
N -620 390 -620 435 {lab=bnaf2}
N -620 435 -620 480 {lab=bnaf2}
N -820 240 -820 435 {lab=bnaf2}
N -820 435 -740 435 {lab=bnaf2}
N -740 435 -620 435 {lab=bnaf2}
N -1220 90 -1220 120 {lab=bnad}
N -1220 120 -1220 330 {lab=bnad}
N -1180 60 -1180 120 {lab=bnad}
N -1220 120 -1180 120 {lab=bnad}
N -1180 120 -1100 120 {lab=bnad}
N -1100 120 -660 120 {lab=bnad}
N -660 60 -660 120 {lab=bnad}
N -620 90 -620 160 {lab=gna}
N -620 160 -620 330 {lab=gna}
N -620 160 -550 160 {lab=gna}
N -550 20 -550 100 {lab=vss}
N -1220 540 -1220 570 {lab=vss}
N -1220 510 -1220 540 {lab=vss}
N -620 540 -620 570 {lab=vss}
N -620 510 -620 540 {lab=vss}
N -1260 570 -1220 570 {lab=vss}
N -1220 570 -620 570 {lab=vss}
N -1220 -190 -1220 -160 {lab=vss}
N -1220 -220 -1220 -190 {lab=vss}
N -920 -190 -920 -160 {lab=vss}
N -920 -220 -920 -190 {lab=vss}
N -620 -190 -620 -160 {lab=vss}
N -620 -220 -620 -190 {lab=vss}
N -1260 -160 -1220 -160 {lab=vss}
N -1220 -160 -920 -160 {lab=vss}
N -920 -160 -620 -160 {lab=vss}
N -920 -340 -920 -250 {lab=bpat}
N -1020 -340 -920 -340 {lab=bpat}
N -920 -340 -820 -340 {lab=bpat}
N -1220 -595 -1220 -550 {lab=bpaf1}
N -1220 -640 -1220 -595 {lab=bpaf1}
N -1020 -595 -1020 -400 {lab=bpaf1}
N -1220 -595 -1100 -595 {lab=bpaf1}
N -1100 -595 -1020 -595 {lab=bpaf1}
N -620 -595 -620 -550 {lab=bpaf2}
N -620 -640 -620 -595 {lab=bpaf2}
N -820 -595 -820 -400 {lab=bpaf2}
N -820 -595 -740 -595 {lab=bpaf2}
N -740 -595 -620 -595 {lab=bpaf2}
N -1220 -280 -1220 -250 {lab=bpad}
N -1220 -490 -1220 -280 {lab=bpad}
N -1180 -280 -1180 -220 {lab=bpad}
N -1220 -280 -1180 -280 {lab=bpad}
N -1180 -280 -1100 -280 {lab=bpad}
N -1100 -280 -660 -280 {lab=bpad}
N -660 -280 -660 -220 {lab=bpad}
N -620 -320 -620 -250 {lab=gpa}
N -620 -490 -620 -320 {lab=gpa}
N -620 -320 -550 -320 {lab=gpa}
N -550 -260 -550 -180 {lab=vss}
N -1220 -730 -1220 -700 {lab=vdd}
N -1220 -700 -1220 -670 {lab=vdd}
N -620 -730 -620 -700 {lab=vdd}
N -620 -700 -620 -670 {lab=vdd}
N -1260 -730 -1220 -730 {lab=vdd}
N -1220 -730 -620 -730 {lab=vdd}
N -280 -620 -280 -590 {lab=vdd}
N -280 -620 0 -620 {lab=vdd}
N -280 -590 -280 -560 {lab=vdd}
N -280 -530 -280 -480 {lab=ya}
N -280 -480 -280 -430 {lab=ya}
N -280 -370 -280 -310 {lab=outn}
N -280 -310 -280 -250 {lab=outn}
N -280 -310 -140 -310 {lab=outn}
N -140 -310 -80 -310 {lab=outn}
N -140 -250 -140 -230 {lab=vss}
N -280 -190 -280 -140 {lab=xa}
N -280 -140 -280 -90 {lab=xa}
N -280 -30 -280 60 {lab=tail}
N -550 160 -500 160 {lab=gna}
N -500 -220 -500 -80 {lab=gna}
N -500 -80 -500 160 {lab=gna}
N -500 -220 -320 -220 {lab=gna}
N -460 -140 -280 -140 {lab=xa}
N -460 -140 -460 210 {lab=xa}
N -780 210 -460 210 {lab=xa}
N -550 -320 -460 -320 {lab=gpa}
N -460 -400 -460 -360 {lab=gpa}
N -460 -360 -460 -320 {lab=gpa}
N -460 -400 -320 -400 {lab=gpa}
N -500 -480 -280 -480 {lab=ya}
N -500 -480 -500 -370 {lab=ya}
N -780 -370 -500 -370 {lab=ya}
N 1220 0 1220 30 {lab=vdd}
N 1220 30 1220 60 {lab=vdd}
N 920 0 920 30 {lab=vdd}
N 920 30 920 60 {lab=vdd}
N 620 0 620 30 {lab=vdd}
N 620 30 620 60 {lab=vdd}
N 1220 0 1260 0 {lab=vdd}
N 920 0 1220 0 {lab=vdd}
N 620 0 920 0 {lab=vdd}
N 920 90 920 180 {lab=bnbt}
N 920 180 1020 180 {lab=bnbt}
N 820 180 920 180 {lab=bnbt}
N 1220 390 1220 435 {lab=bnbf1}
N 1220 435 1220 480 {lab=bnbf1}
N 1020 240 1020 435 {lab=bnbf1}
N 1020 435 1100 435 {lab=bnbf1}
N 1100 435 1220 435 {lab=bnbf1}
N 620 390 620 435 {lab=bnbf2}
N 620 435 620 480 {lab=bnbf2}
N 820 240 820 435 {lab=bnbf2}
N 620 435 740 435 {lab=bnbf2}
N 740 435 820 435 {lab=bnbf2}
N 1220 90 1220 120 {lab=bnbd}
N 1220 120 1220 330 {lab=bnbd}
N 1180 60 1180 120 {lab=bnbd}
N 1180 120 1220 120 {lab=bnbd}
N 660 120 1100 120 {lab=bnbd}
N 1100 120 1180 120 {lab=bnbd}
N 660 60 660 120 {lab=bnbd}
N 620 90 620 160 {lab=gnb}
N 620 160 620 330 {lab=gnb}
N 550 160 620 160 {lab=gnb}
N 550 20 550 100 {lab=vss}
N 1220 540 1220 570 {lab=vss}
N 1220 510 1220 540 {lab=vss}
N 620 540 620 570 {lab=vss}
N 620 510 620 540 {lab=vss}
N 1220 570 1260 570 {lab=vss}
N 620 570 1220 570 {lab=vss}
N 1220 -190 1220 -160 {lab=vss}
N 1220 -220 1220 -190 {lab=vss}
N 920 -190 920 -160 {lab=vss}
N 920 -220 920 -190 {lab=vss}
N 620 -190 620 -160 {lab=vss}
N 620 -220 620 -190 {lab=vss}
N 1220 -160 1260 -160 {lab=vss}
N 920 -160 1220 -160 {lab=vss}
N 620 -160 920 -160 {lab=vss}
N 920 -340 920 -250 {lab=bpbt}
N 920 -340 1020 -340 {lab=bpbt}
N 820 -340 920 -340 {lab=bpbt}
N 1220 -595 1220 -550 {lab=bpbf1}
N 1220 -640 1220 -595 {lab=bpbf1}
N 1020 -595 1020 -400 {lab=bpbf1}
N 1020 -595 1100 -595 {lab=bpbf1}
N 1100 -595 1220 -595 {lab=bpbf1}
N 620 -595 620 -550 {lab=bpbf2}
N 620 -640 620 -595 {lab=bpbf2}
N 820 -595 820 -400 {lab=bpbf2}
N 620 -595 740 -595 {lab=bpbf2}
N 740 -595 820 -595 {lab=bpbf2}
N 1220 -280 1220 -250 {lab=bpbd}
N 1220 -490 1220 -280 {lab=bpbd}
N 1180 -280 1180 -220 {lab=bpbd}
N 1180 -280 1220 -280 {lab=bpbd}
N 660 -280 1100 -280 {lab=bpbd}
N 1100 -280 1180 -280 {lab=bpbd}
N 660 -280 660 -220 {lab=bpbd}
N 620 -320 620 -250 {lab=gpb}
N 620 -490 620 -320 {lab=gpb}
N 550 -320 620 -320 {lab=gpb}
N 550 -260 550 -180 {lab=vss}
N 1220 -730 1220 -700 {lab=vdd}
N 1220 -700 1220 -670 {lab=vdd}
N 620 -730 620 -700 {lab=vdd}
N 620 -700 620 -670 {lab=vdd}
N 1220 -730 1260 -730 {lab=vdd}
N 620 -730 1220 -730 {lab=vdd}
N 280 -620 280 -590 {lab=vdd}
N 0 -620 280 -620 {lab=vdd}
N 280 -590 280 -560 {lab=vdd}
N 280 -530 280 -480 {lab=yb}
N 280 -480 280 -430 {lab=yb}
N 280 -370 280 -310 {lab=outp}
N 280 -310 280 -250 {lab=outp}
N 140 -310 280 -310 {lab=outp}
N 80 -310 140 -310 {lab=outp}
N 140 -250 140 -230 {lab=vss}
N 280 -190 280 -140 {lab=xb}
N 280 -140 280 -90 {lab=xb}
N 280 -30 280 60 {lab=tail}
N 500 160 550 160 {lab=gnb}
N 500 -220 500 -80 {lab=gnb}
N 500 -80 500 160 {lab=gnb}
N 320 -220 500 -220 {lab=gnb}
N 280 -140 460 -140 {lab=xb}
N 460 -140 460 210 {lab=xb}
N 460 210 780 210 {lab=xb}
N 460 -320 550 -320 {lab=gpb}
N 460 -400 460 -360 {lab=gpb}
N 460 -360 460 -320 {lab=gpb}
N 320 -400 460 -400 {lab=gpb}
N 280 -480 500 -480 {lab=yb}
N 500 -480 500 -370 {lab=yb}
N 500 -370 780 -370 {lab=yb}
N 0 -650 0 -620 {lab=vdd}
N -130 60 -130 110 {lab=tail}
N -130 170 -130 200 {lab=vss}
N -130 140 -130 170 {lab=vss}
N -310 60 -310 110 {lab=tail}
N -310 170 -310 200 {lab=vss}
N -310 140 -310 170 {lab=vss}
N 130 60 130 110 {lab=tail}
N 130 170 130 200 {lab=vss}
N 130 140 130 170 {lab=vss}
N 310 60 310 110 {lab=tail}
N 310 170 310 200 {lab=vss}
N 310 140 310 170 {lab=vss}
N -310 60 -280 60 {lab=tail}
N -280 60 -130 60 {lab=tail}
N -130 60 0 60 {lab=tail}
N 0 60 130 60 {lab=tail}
N 130 60 280 60 {lab=tail}
N 280 60 310 60 {lab=tail}
N -380 200 -310 200 {lab=vss}
N -310 200 -130 200 {lab=vss}
N -130 200 130 200 {lab=vss}
N 130 200 310 200 {lab=vss}
N -130 240 -130 290 {lab=tail}
N -130 350 -130 380 {lab=vss}
N -130 320 -130 350 {lab=vss}
N -310 240 -310 290 {lab=tail}
N -310 350 -310 380 {lab=vss}
N -310 320 -310 350 {lab=vss}
N 130 240 130 290 {lab=tail}
N 130 350 130 380 {lab=vss}
N 130 320 130 350 {lab=vss}
N 310 240 310 290 {lab=tail}
N 310 350 310 380 {lab=vss}
N 310 320 310 350 {lab=vss}
N -310 240 -130 240 {lab=tail}
N -130 240 0 240 {lab=tail}
N 0 240 130 240 {lab=tail}
N 130 240 310 240 {lab=tail}
N -380 380 -310 380 {lab=vss}
N -310 380 -130 380 {lab=vss}
N -130 380 130 380 {lab=vss}
N 130 380 310 380 {lab=vss}
N -130 420 -130 470 {lab=tail}
N -130 530 -130 560 {lab=vss}
N -130 500 -130 530 {lab=vss}
N -310 420 -310 470 {lab=tail}
N -310 530 -310 560 {lab=vss}
N -310 500 -310 530 {lab=vss}
N 130 420 130 470 {lab=tail}
N 130 530 130 560 {lab=vss}
N 130 500 130 530 {lab=vss}
N 310 420 310 470 {lab=tail}
N 310 530 310 560 {lab=vss}
N 310 500 310 530 {lab=vss}
N -310 420 -130 420 {lab=tail}
N -130 420 0 420 {lab=tail}
N 0 420 130 420 {lab=tail}
N 130 420 310 420 {lab=tail}
N -380 560 -310 560 {lab=vss}
N -310 560 -130 560 {lab=vss}
N -130 560 130 560 {lab=vss}
N 130 560 310 560 {lab=vss}
N 0 60 0 240 {lab=tail}
N 0 240 0 420 {lab=tail}
N -380 60 -310 60 {lab=tail}
N -3920 -60 -3920 0 {lab=ibias}
N -3920 -60 -3880 -60 {lab=ibias}
N -3880 -60 -3880 -30 {lab=ibias}
N -3980 -60 -3920 -60 {lab=ibias}
N -3880 30 -3880 60 {lab=vss}
N -3880 0 -3880 30 {lab=vss}
N -3660 -410 -3660 -380 {lab=vdd}
N -3660 -380 -3660 -350 {lab=vdd}
N -3660 30 -3660 60 {lab=vss}
N -3660 0 -3660 30 {lab=vss}
N -3700 -350 -3700 -290 {lab=vpbb}
N -3700 -290 -3660 -290 {lab=vpbb}
N -3660 -320 -3660 -290 {lab=vpbb}
N -3660 -290 -3660 -150 {lab=vpbb}
N -3660 -150 -3660 -30 {lab=vpbb}
N -3440 -410 -3440 -380 {lab=vdd}
N -3440 -380 -3440 -350 {lab=vdd}
N -3440 30 -3440 60 {lab=vss}
N -3440 0 -3440 30 {lab=vss}
N -3480 -60 -3480 0 {lab=vcnb}
N -3480 -60 -3440 -60 {lab=vcnb}
N -3440 -320 -3440 -150 {lab=vcnb}
N -3440 -150 -3440 -60 {lab=vcnb}
N -3440 -60 -3440 -30 {lab=vcnb}
N -3000 -410 -3000 -380 {lab=vdd}
N -3000 -380 -3000 -350 {lab=vdd}
N -3000 30 -3000 60 {lab=vss}
N -3000 0 -3000 30 {lab=vss}
N -3040 -60 -3040 0 {lab=vnl}
N -3040 -60 -3000 -60 {lab=vnl}
N -3000 -320 -3000 -150 {lab=vnl}
N -3000 -150 -3000 -60 {lab=vnl}
N -3000 -60 -3000 -30 {lab=vnl}
N -2780 -410 -2780 -380 {lab=vdd}
N -2780 -380 -2780 -350 {lab=vdd}
N -2780 30 -2780 60 {lab=vss}
N -2780 0 -2780 30 {lab=vss}
N -2820 -350 -2820 -290 {lab=vcpb}
N -2820 -290 -2780 -290 {lab=vcpb}
N -2780 -320 -2780 -290 {lab=vcpb}
N -2780 -290 -2780 -150 {lab=vcpb}
N -2780 -150 -2780 -30 {lab=vcpb}
N -2560 -410 -2560 -380 {lab=vdd}
N -2560 -380 -2560 -350 {lab=vdd}
N -2560 30 -2560 60 {lab=vss}
N -2560 0 -2560 30 {lab=vss}
N -2600 -350 -2600 -290 {lab=vpl}
N -2600 -290 -2560 -290 {lab=vpl}
N -2560 -320 -2560 -290 {lab=vpl}
N -2560 -290 -2560 -150 {lab=vpl}
N -2560 -150 -2560 -30 {lab=vpl}
N -3220 -410 -3220 -380 {lab=vdd}
N -3220 -380 -3220 -350 {lab=vdd}
N -3220 -320 -3220 -250 {lab=refn}
N -3220 -250 -3220 -180 {lab=refn}
N -3220 -120 -3220 -80 {lab=rn}
N -2340 -320 -2340 -280 {lab=refp}
N -2340 -280 -2340 -230 {lab=refp}
N -2380 -200 -2380 -140 {lab=vpbc}
N -2380 -140 -2340 -140 {lab=vpbc}
N -2340 30 -2340 60 {lab=vss}
N -2340 0 -2340 30 {lab=vss}
N -2340 -170 -2340 -140 {lab=vpbc}
N -2340 -140 -2340 -80 {lab=vpbc}
N -2340 -80 -2340 -30 {lab=vpbc}
N -2120 -410 -2120 -380 {lab=vdd}
N -2120 -380 -2120 -350 {lab=vdd}
N -2120 -320 -2120 -280 {lab=rb}
N -2120 -280 -2120 -230 {lab=rb}
N -2120 30 -2120 60 {lab=vss}
N -2120 0 -2120 30 {lab=vss}
N -2120 -170 -2120 -100 {lab=vpb}
N -2120 -100 -2120 -30 {lab=vpb}
N -3960 -410 -3660 -410 {lab=vdd}
N -3660 -410 -3440 -410 {lab=vdd}
N -3440 -410 -3220 -410 {lab=vdd}
N -3220 -410 -3000 -410 {lab=vdd}
N -3000 -410 -2780 -410 {lab=vdd}
N -2780 -410 -2560 -410 {lab=vdd}
N -2560 -410 -2340 -410 {lab=vdd}
N -2340 -410 -2120 -410 {lab=vdd}
N -2120 -410 -1900 -410 {lab=vdd}
N -3960 60 -3880 60 {lab=vss}
N -3880 60 -3660 60 {lab=vss}
N -3660 60 -3440 60 {lab=vss}
N -3440 60 -3000 60 {lab=vss}
N -3000 60 -2780 60 {lab=vss}
N -2780 60 -2560 60 {lab=vss}
N -2560 60 -2340 60 {lab=vss}
N -2340 60 -2120 60 {lab=vss}
N -1900 -410 -1900 -380 {lab=vdd}
N -1900 -380 -1900 -350 {lab=vdd}
N -1900 -320 -1900 -280 {lab=rc}
N -1900 -280 -1900 -230 {lab=rc}
N -1900 -170 -1900 -120 {lab=cmbias}
N -1900 -120 -1900 -80 {lab=cmbias}
N -1900 -120 -1700 -120 {lab=cmbias}
N -1700 -120 -1700 -80 {lab=cmbias}
N -1700 -120 -1540 -120 {lab=cmbias}
N -1540 -120 -1540 100 {lab=cmbias}
N -1540 -120 -1460 -120 {lab=cmbias}
N -1900 -20 -1900 20 {lab=rz}
N -1700 -20 -1700 20 {lab=rz}
N -1900 20 -1840 20 {lab=rz}
N -1840 20 -1730 20 {lab=rz}
N -1730 20 -1700 20 {lab=rz}
N -1700 20 -1500 20 {lab=rz}
N -1900 20 -1900 70 {lab=rz}
N -1900 130 -1900 160 {lab=vss}
N -1900 100 -1900 130 {lab=vss}
N -1730 20 -1730 70 {lab=rz}
N -1730 130 -1730 160 {lab=vss}
N -1730 100 -1730 130 {lab=vss}
N -1500 20 -1500 70 {lab=rz}
N -1500 130 -1500 160 {lab=vss}
N -1500 100 -1500 130 {lab=vss}
N -1960 160 -1900 160 {lab=vss}
N -1900 160 -1730 160 {lab=vss}
N -1730 160 -1500 160 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -330 780 0 0 {name=MT1E L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 780 0 0 {name=MT1F L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 780 0 1 {name=MT2E L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 330 780 0 1 {name=MT2F L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 960 0 0 {name=MT3E L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 960 0 1 {name=MT3F L=1 W=5.85 nf=2 mult=1 ad=0.8482 pd=6.43 as=1.6965 ps=12.86 nrd=0.0991 nrs=0.0991 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -310 700 -310 750 {lab=tail}
N -310 780 -310 810 {lab=vss}
N -310 810 -310 840 {lab=vss}
C {lab_pin.sym} -350 780 0 0 {name=l901 sig_type=std_logic lab=ibias}
N -130 700 -130 750 {lab=tail}
N -130 780 -130 810 {lab=vss}
N -130 810 -130 840 {lab=vss}
C {lab_pin.sym} -170 780 0 0 {name=l902 sig_type=std_logic lab=ibias}
N 130 700 130 750 {lab=tail}
N 130 780 130 810 {lab=vss}
N 130 810 130 840 {lab=vss}
C {lab_pin.sym} 170 780 0 1 {name=l903 sig_type=std_logic lab=ibias}
N 310 700 310 750 {lab=tail}
N 310 780 310 810 {lab=vss}
N 310 810 310 840 {lab=vss}
C {lab_pin.sym} 350 780 0 1 {name=l904 sig_type=std_logic lab=ibias}
N -310 700 -130 700 {lab=tail}
N -130 700 0 700 {lab=tail}
N 0 700 130 700 {lab=tail}
N 130 700 310 700 {lab=tail}
N -380 840 -310 840 {lab=vss}
N -310 840 -130 840 {lab=vss}
N -130 840 130 840 {lab=vss}
N 130 840 310 840 {lab=vss}
C {lab_pin.sym} -380 840 0 0 {name=l905 sig_type=std_logic lab=vss}
N -130 880 -130 930 {lab=tail}
N -130 960 -130 990 {lab=vss}
N -130 990 -130 1020 {lab=vss}
C {lab_pin.sym} -170 960 0 0 {name=l906 sig_type=std_logic lab=cmc}
N 130 880 130 930 {lab=tail}
N 130 960 130 990 {lab=vss}
N 130 990 130 1020 {lab=vss}
C {lab_pin.sym} 170 960 0 1 {name=l907 sig_type=std_logic lab=cmc}
N -130 880 0 880 {lab=tail}
N 0 880 130 880 {lab=tail}
N -380 1020 -130 1020 {lab=vss}
N -130 1020 130 1020 {lab=vss}
C {lab_pin.sym} -380 1020 0 0 {name=l908 sig_type=std_logic lab=vss}
N 0 420 0 700 {lab=tail}
N 0 700 0 880 {lab=tail}
C {ipin.sym} -4720 -230 0 0 {name=p10 lab=slow}
N -4720 -230 -4620 -230 {lab=slow}
C {sky130_fd_pr/pfet_01v8.sym} -4600 -300 0 0 {name=MX1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -4600 -160 0 0 {name=MX2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -4620 -300 -4620 -230 {lab=slow}
N -4620 -230 -4620 -160 {lab=slow}
N -4580 -270 -4580 -230 {lab=slowb}
N -4580 -230 -4580 -190 {lab=slowb}
N -4580 -230 -4520 -230 {lab=slowb}
C {lab_pin.sym} -4520 -230 0 1 {name=l909 sig_type=std_logic lab=slowb}
N -4580 -330 -4580 -300 {lab=vdd}
N -4580 -160 -4580 -130 {lab=vss}
N -4580 -130 -4580 -100 {lab=vss}
C {lab_pin.sym} -4580 -100 0 1 {name=l910 sig_type=std_logic lab=vss}
N -4580 -360 -4580 -330 {lab=vdd}
N -4580 -360 -4380 -360 {lab=vdd}
N -4380 -360 -4240 -360 {lab=vdd}
C {lab_pin.sym} -4580 -360 0 0 {name=l911 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -4400 -300 0 0 {name=MD1 L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -4380 -360 -4380 -330 {lab=vdd}
N -4380 -330 -4380 -300 {lab=vdd}
N -4420 -300 -4420 -250 {lab=rp}
N -4420 -250 -4380 -250 {lab=rp}
N -4380 -270 -4380 -250 {lab=rp}
N -4380 -250 -4380 -220 {lab=rp}
C {sky130_fd_pr/pfet_01v8.sym} -4260 -300 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -4240 -360 -4240 -330 {lab=vdd}
N -4240 -330 -4240 -300 {lab=vdd}
N -4240 -270 -4240 -220 {lab=rp}
N -4380 -220 -4240 -220 {lab=rp}
N -4240 -220 -4180 -220 {lab=rp}
C {lab_pin.sym} -4180 -220 0 1 {name=l912 sig_type=std_logic lab=rp}
C {lab_pin.sym} -4280 -300 0 0 {name=l913 sig_type=std_logic lab=slow}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -4400 -60 0 0 {name=MD2 L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -4460 -120 -4380 -120 {lab=rn}
N -4380 -120 -4240 -120 {lab=rn}
N -4380 -120 -4380 -90 {lab=rn}
N -4380 -90 -4380 -60 {lab=rn}
N -4420 -60 -4420 -10 {lab=tail}
N -4420 -10 -4380 -10 {lab=tail}
N -4380 -30 -4380 -10 {lab=tail}
N -4380 -10 -4380 20 {lab=tail}
C {lab_pin.sym} -4460 -120 0 0 {name=l914 sig_type=std_logic lab=rn}
C {sky130_fd_pr/nfet_01v8.sym} -4260 -60 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -4240 -120 -4240 -90 {lab=rn}
N -4240 -30 -4240 20 {lab=tail}
N -4460 20 -4380 20 {lab=tail}
N -4380 20 -4240 20 {lab=tail}
C {lab_pin.sym} -4460 20 0 0 {name=l915 sig_type=std_logic lab=tail}
N -4240 -60 -4200 -60 {lab=vss}
C {lab_pin.sym} -4200 -60 0 1 {name=l916 sig_type=std_logic lab=vss}
C {lab_pin.sym} -4280 -60 0 0 {name=l917 sig_type=std_logic lab=slowb}
C {lab_pin.sym} -2340 -380 0 1 {name=l918 sig_type=std_logic lab=rp}
T {Slow-mode levels} -4720 -520 0 0 0.5 0.5 {}
T {static, makes slowb} -4690 -450 0 0 0.2 0.2 {}
T {refp drop, one Vsg at the slow current} -4470 -410 0 0 0.2 0.2 {}
T {shorts MD1 in the fast mode} -4230 -278 0 0 0.2 0.2 {}
T {refn over tail, one Vsg at the slow current} -4470 -170 0 0 0.2 0.2 {}
T {shorts MD2 in the fast mode} -4230 -38 0 0 0.2 0.2 {}
T {small inverter, no load} -4570 -278 0 0 0.2 0.2 {}
