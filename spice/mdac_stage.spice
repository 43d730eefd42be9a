* ==========================================================================
* mdac_stage.spice        first-stage 1.5-bit MDAC, gain 2
* ==========================================================================

.subckt mdac_stage vdd vss vinp vinn voutp voutn vrefp vrefn vrefp_lad vrefn_lad vcm ph1 ph2 rst_n d1 d0 slow

* --------------------------------------------------------------------------
* Bias and amplifier
* --------------------------------------------------------------------------

xbias vdd vss ib_ota vcmi slow bias
* inp drives outn, so each summing node goes to the opposite input
xota  vdd vss sumn sump voutp voutn cmc cmbias ib_ota slow ota
xcmfb vdd vss voutp voutn cmc cmbias vcm ph1_s ph1_s_b ph2_s ph2_s_b rst rst_b cmfb

* --------------------------------------------------------------------------
* Capacitor array and switches
* --------------------------------------------------------------------------

xarray vdd vss vinp vinn sump sumn voutp voutn vrefp vrefn vcm
+ ph1_s ph1_s_b ph2_s ph2_s_b dp dp_b dz dz_b dm dm_b mdac_array
xtop   vdd vss ph1e_b vcm vcmi sump sumn top_switch

* --------------------------------------------------------------------------
* Sub-ADC
* --------------------------------------------------------------------------

xladder vrefp_lad vrefn_lad thi tlo vss ladder
xcomp_hi vdd vss comp_clk vinp vinn thi tlo q_hi q_hi_b done_hi comparator
xcomp_lo vdd vss comp_clk vinn vinp thi tlo q_lo q_lo_b done_lo comparator

* --------------------------------------------------------------------------
* Logic
* --------------------------------------------------------------------------

xlogic vdd vss ph1 ph2 rst_n q_hi done_hi q_lo done_lo
+ ph1_s ph1_s_b ph1e ph1e_b ph2_s ph2_s_b comp_clk dp dp_b dz dz_b dm dm_b d1 d0 rst rst_b mdac_logic

* --------------------------------------------------------------------------
* Estimated wire loads, one group per leaf block
* --------------------------------------------------------------------------

* The drawn ota carries its own extracted wiring. The nets that leave it
* keep an estimate in the group of the block at their other end.

* cmfb: control and replica lines to the ota
cw_cmfb_cmc    cmc    vss 3f
cw_cmfb_cmbias cmbias vss 3f

* bias: reference current to the ota
cw_bias_ib     ib_ota vss 5f

* mdac_array: summing nodes kept short, outputs run to the array and the
* next stage, switch gate lines across the array
cw_array_sump  sump    vss 5f
cw_array_sumn  sumn    vss 5f
cw_array_voutp voutp   vss 15f
cw_array_voutn voutn   vss 15f
cw_array_ph1   ph1_s   vss 20f
cw_array_ph1b  ph1_s_b vss 20f
cw_array_ph2   ph2_s   vss 15f
cw_array_ph2b  ph2_s_b vss 15f
cw_array_dp    dp      vss 10f
cw_array_dz    dz      vss 10f
cw_array_dm    dm      vss 10f
cw_array_vcmi  vcmi    vss 10f

* top_switch: ph1e lines to its drivers, boosted gate between the halves
cw_top_ph1e    ph1e      vss 5f
cw_top_ph1e_b  ph1e_b    vss 5f
cw_top_gate    xtop.gate vss 3f
cw_top_boost   xtop.boost vss 2f

* comparators and ladder
cw_comp_inp    vinp    vss 10f
cw_comp_inn    vinn    vss 10f
cw_comp_clk    comp_clk vss 10f
cw_ladder_thi  thi     vss 5f
cw_ladder_tlo  tlo     vss 5f

.ends mdac_stage
