top-plate switch time constants and device stress
* ==========================================================================
* top_switch.sp        time constants and stress of top_switch
* ==========================================================================

.param vcm=0.9

* --------------------------------------------------------------------------
* Supplies, references and phases
* --------------------------------------------------------------------------

vdd     vdd   0 {vdd}
vss     vss   0 0
vcm_src vcm_s 0 {vcm}
rvcm    vcm_s vcm 25

vph1 ph1_s 0 pulse(0 {vdd} 0   100p 100p 21.9n 50n)
vph2 ph2_s 0 pulse(0 {vdd} 25n 100p 100p 23.9n 50n)
vrst rst_s 0 pwl(0 0 99.9n 0 100n {vdd})
rph1 ph1_s ph1_in 50
rph2 ph2_s ph2_in 50
rrst rst_s rst_n  50

xlogic vdd vss ph1_in ph2_in rst_n vss vss vss vss ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ comp_clk dp dp_b dz dz_b dm dm_b d1 d0 rst rst_b mdac_logic

xbias vdd vss ib vcmi vss bias
xib   ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --------------------------------------------------------------------------
* Switches and their plates
* --------------------------------------------------------------------------

* This stage's summing nodes: Cs and Cf, and the ota's input pair
xsum  vdd vss ph1e_b vcm vcmi sump sumn top_switch
xcs_p sump bot_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcf_p sump bot_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcs_n sumn bot_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcf_n sumn bot_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
cin_p sump vss 0.1p
cin_n sumn vss 0.1p

* The next stage's copy, half the capacitance
xnext  vdd vss ph1e_b vcm vcmi nextp nextn top_switch
xcnp1  nextp bot_p sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcnp2  nextp bot_p sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcnn1  nextn bot_n sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcnn2  nextn bot_n sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

* The bottom plates step 0.25 V a side 8 ns into each period, with the
* switches closed, and step back at 38 ns, with the top plates floating.
vbot_p bot_ps 0 pulse({vcm} {vcm+0.25} 8n 100p 100p 30n 50n)
vbot_n bot_ns 0 pulse({vcm} {vcm-0.25} 8n 100p 100p 30n 50n)
rbot_p bot_ps bot_p 300
rbot_n bot_ns bot_n 300

* --------------------------------------------------------------------------
* Waveforms for benches/top_switch.tcl
* --------------------------------------------------------------------------

.save v(vdd) v(vss) v(ph1e) v(ph1e_b) v(vcm) v(vcmi) v(sump) v(sumn) v(nextp) v(nextn)
.save v(xsum.boost) v(xsum.gate) v(xsum.pg) v(xsum.base) v(xsum.mid) v(xsum.mid2) v(xsum.on_late) v(xsum.hold)
.save v(xnext.boost) v(xnext.gate) v(xnext.pg) v(xnext.base) v(xnext.mid) v(xnext.mid2) v(xnext.on_late) v(xnext.hold)

.tran 20p 305n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata top_switch.txt v(vdd) v(vss) v(ph1e) v(ph1e_b) v(vcm) v(vcmi) v(sump) v(sumn) v(nextp) v(nextn) v(xsum.boost) v(xsum.gate) v(xsum.pg) v(xsum.base) v(xsum.mid) v(xsum.mid2) v(xsum.on_late) v(xsum.hold) v(xnext.boost) v(xnext.gate) v(xnext.pg) v(xnext.base) v(xnext.mid) v(xnext.mid2) v(xnext.on_late) v(xnext.hold)
.endc

.end
