* ==========================================================================
* stage_fixture.sp        supplies, clocks, stage and next-stage load
* ==========================================================================

.param vcm=0.9 vrp=1.15 vrn=0.65

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vrefp_src   vrefp_s   0 {vrp}
vrefn_src   vrefn_s   0 {vrn}
vrefpl_src  vrefpl_s  0 {vrp}
vrefnl_src  vrefnl_s  0 {vrn}
vcm_src     vcm_s     0 {vcm}
rrefp  vrefp_s  vrefp     25
rrefn  vrefn_s  vrefn     25
rrefpl vrefpl_s vrefp_lad 25
rrefnl vrefnl_s vrefn_lad 25
rvcm   vcm_s    vcm       25

* --------------------------------------------------------------------------
* Clocks: 50 ns period, ph1 0 to 22 ns, ph2 25 to 49 ns
* --------------------------------------------------------------------------

vph1 ph1_s 0 pulse(0 {vdd} 0     100p 100p 21.9n 50n)
vph2 ph2_s 0 pulse(0 {vdd} 25n   100p 100p 23.9n 50n)
vrst rst_s 0 pwl(0 0 99.9n 0 100n {vdd})
rph1 ph1_s ph1   50
rph2 ph2_s ph2   50
rrst rst_s rst_n 50

* --------------------------------------------------------------------------
* Stage
* --------------------------------------------------------------------------

xdut vdd 0 vinp vinn voutp voutn vrefp vrefn vrefp_lad vrefn_lad vcm ph1 ph2 rst_n d1 d0 0 mdac_stage

* --------------------------------------------------------------------------
* Next stage: phase logic, sampling network copy and code loads
* --------------------------------------------------------------------------

* The next stage's logic runs on swapped phases, so its sampling phase is
* this stage's amplify phase. Its comparator inputs are tied low. It has
* a supply of its own to keep its current out of power_mw.
vdd_next vdd_next 0 {vdd}
xnext_logic vdd_next 0 ph2 ph1 rst_n 0 0 0 0
+ next_ph1 next_ph1_b next_ph1e next_ph1e_b next_ph2 next_ph2_b next_comp_clk
+ next_dp next_dp_b next_dz next_dz_b next_dm next_dm_b next_d1 next_d0 next_rst next_rst_b mdac_logic

* Bottom-plate sampling: the top plates let go of vnext on next_ph1e, and
* the bottom plates stop tracking the outputs on next_ph1. vnext comes from
* a bias cell of its own, so the kick that the copy's top plates leave on
* it meets the buffer and decoupling that a real next stage has. The
* next stage's bottom-plate switches (nfet lvt 4 um, pfet lvt 32 x 0.35 um)
* have a resistance flat within 10% over this stage's output swing, so its
* top plates' charge splits alike on both sides. This stage's own input
* switches keep nfet lvt 8 um and pfet 16 um (doc/design_review.rst).
xnext_bias vdd_next 0 next_ib vnext 0 bias
xnext_ib   next_ib next_ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_bnp voutp next_ph1    next_bp 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_bpp voutp next_ph1_b  next_bp vdd_next sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnext_bnn voutn next_ph1    next_bn 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_bpn voutn next_ph1_b  next_bn vdd_next sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnext_top vdd_next 0 next_ph1e_b vcm vnext next_tp next_tn top_switch
xnext_cp1 next_tp next_bp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xnext_cp2 next_tp next_bp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xnext_cn1 next_tn next_bn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xnext_cn2 next_tn next_bn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

* Unused logic outputs
xnext_load_ph2    next_ph2      0 0 vdd_next vdd_next next_ph2_load    sky130_fd_sc_hd__inv_1
xnext_load_ph2_b  next_ph2_b    0 0 vdd_next vdd_next next_ph2_b_load  sky130_fd_sc_hd__inv_1
xnext_load_clk    next_comp_clk 0 0 vdd_next vdd_next next_clk_load    sky130_fd_sc_hd__inv_1
xnext_load_dp     next_dp       0 0 vdd_next vdd_next next_dp_load     sky130_fd_sc_hd__inv_1
xnext_load_dp_b   next_dp_b     0 0 vdd_next vdd_next next_dp_b_load   sky130_fd_sc_hd__inv_1
xnext_load_dz     next_dz       0 0 vdd_next vdd_next next_dz_load     sky130_fd_sc_hd__inv_1
xnext_load_dz_b   next_dz_b     0 0 vdd_next vdd_next next_dz_b_load   sky130_fd_sc_hd__inv_1
xnext_load_dm     next_dm       0 0 vdd_next vdd_next next_dm_load     sky130_fd_sc_hd__inv_1
xnext_load_dm_b   next_dm_b     0 0 vdd_next vdd_next next_dm_b_load   sky130_fd_sc_hd__inv_1
xnext_load_d1     next_d1       0 0 vdd_next vdd_next next_d1_load     sky130_fd_sc_hd__inv_1
xnext_load_d0     next_d0       0 0 vdd_next vdd_next next_d0_load     sky130_fd_sc_hd__inv_1
xnext_load_rst    next_rst      0 0 vdd_next vdd_next next_rst_load    sky130_fd_sc_hd__inv_1
xnext_load_rst_b  next_rst_b    0 0 vdd_next vdd_next next_rst_b_load  sky130_fd_sc_hd__inv_1

* Code loads
xload1 d1 0 0 vdd vdd d1_b sky130_fd_sc_hd__inv_1
xload0 d0 0 0 vdd vdd d0_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(voutp) v(voutn) v(vinp_s) v(vinn_s) v(d1) v(d0) i(vdd) i(vrefp_src) i(vrefn_src) i(vrefpl_src) i(vrefnl_src) i(vcm_src) v(vrefp) v(vrefn)
.save v(xdut.ph2_s) v(xnext_top.gate) v(next_ph1e) v(next_ph1) v(next_ph1_b) v(next_tp) v(next_tn) v(next_bp) v(next_bn)
