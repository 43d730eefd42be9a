* ==========================================================================
* stage_fixture.sp        supplies, clocks, stage and next-stage load
* ==========================================================================

.include ../spice/mdac_stage.spice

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

xdut vdd 0 vinp vinn voutp voutn vrefp vrefn vrefp_lad vrefn_lad vcm ph1 ph2 rst_n d1 d0 mdac_stage

* --------------------------------------------------------------------------
* Next stage: sampling network copy and code loads
* --------------------------------------------------------------------------

vph2b ph2b_s 0 pulse({vdd} 0 25n 100p 100p 23.9n 50n)
rph2b ph2b_s ph2b 50
vnext_src vnext_s 0 0.95
rnext vnext_s vnext 25
xnsnp voutp ph2  nsp 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnspp voutp ph2b nsp vdd sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsnn voutn ph2  nsn 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnspn voutn ph2b nsn vdd sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncp1 vnext nsp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xncp2 vnext nsp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xncn1 vnext nsn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xncn2 vnext nsn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xload1 d1 0 0 vdd vdd d1_b sky130_fd_sc_hd__inv_1
xload0 d0 0 0 vdd vdd d0_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(voutp) v(voutn) v(vinp_s) v(vinn_s) v(d1) v(d0) i(vdd) i(vrefp_src) i(vrefn_src) i(vrefpl_src) i(vrefnl_src) i(vcm_src) v(vrefp) v(vrefn)
