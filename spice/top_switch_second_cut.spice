* ==========================================================================
* top_switch_second_cut.spice        bootstrapped switch, delayed bottom clear
* ==========================================================================

.subckt top_switch vdd vss on on_b vboot vcmi topp topn
XMCHG boost gate vdd boost sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB boost base sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XMCLR base hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOT vboot gate base vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTOP gate pg boost boost sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU pg on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB pg on base vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCAS gate vdd mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFF mid on_b mid2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFF2 mid2 hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP topp gate vcmi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN topn gate vcmi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP1 on_late on_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 on_late on_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD on_late vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMDP2 hold on_late vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN2 hold on_late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
