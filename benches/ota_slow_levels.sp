gain-boosted ota in the slow mode, levels and weak-inversion margins
* ==========================================================================
* ota_slow_levels.sp        operating point of the ota with slow asserted:
*                           refp, refn, vcmi, booster outputs, the output
*                           common mode and every stacked device's margin
* ==========================================================================

* One operating point and no sweep, so that a wrong slow-mode level fails
* slow_headroom in a short run of its own, apart from the ota_slow bench's
* DC sweep, which a wrong level can keep from reaching the swing.

.include ../build/xschem/bias.spice

* --------------------------------------------------------------------------
* Parameters
* --------------------------------------------------------------------------

* Every stacked device and booster source and sink keeps about 4 Vt.
.param margin = 0.1

* level windows
.param refn_lo = 0.1
.param refn_hi = 0.4
.param refp_lo = 0.1
.param refp_hi = 0.45
.param vcmi_lo = 0.55
.param vcmi_hi = 0.75
.param cm_max_mv = 10

.csparam margin = {margin}
.csparam refn_lo = {refn_lo} refn_hi = {refn_hi} refp_lo = {refp_lo} refp_hi = {refp_hi}
.csparam vcmi_lo = {vcmi_lo} vcmi_hi = {vcmi_hi} cm_max_mv = {cm_max_mv}

.include ota_slow_fixture.sp

.control
set filetype=ascii
save all

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------

op
let out_cm_mv  = 1000 * ((v(outp) + v(outn))/2 - v(vcm))
let out_cm1_mv = 1000 * ((v(outp1) + v(outn1))/2 - v(vcm))
let vcmi_v     = v(vcmi)
let tail_v     = v(xdut.tail)
let refn_v     = v(xdut.refn)
let refp_v     = v(xdut.refp)
let refn_level = v(xdut.refn) - v(xdut.tail)
let refp_level = v(vdd) - v(xdut.refp)
let ib_ota_na  = 1e9 * i(vib)
let slow_core_power_uw = 1e6 * v(vdd) * (abs(i(vota)) + abs(i(vbias)))
print out_cm_mv out_cm1_mv vcmi_v tail_v refn_v refp_v refn_level refp_level ib_ota_na slow_core_power_uw

* booster outputs
let gna_v = v(xdut.gna)
let gnb_v = v(xdut.gnb)
let gpa_v = v(xdut.gpa)
let gpb_v = v(xdut.gpb)
print gna_v gnb_v gpa_v gpb_v

* drain-source voltage of every stacked device
let vds_tail    = v(xdut.tail)
let vds_pair_a  = v(xdut.xa) - v(xdut.tail)
let vds_pair_b  = v(xdut.xb) - v(xdut.tail)
let vds_casc_n1 = v(outn) - v(xdut.xa)
let vds_casc_n2 = v(outp) - v(xdut.xb)
let vds_casc_p3 = v(xdut.ya) - v(outn)
let vds_casc_p4 = v(xdut.yb) - v(outp)
let vds_load_1  = v(vdd) - v(xdut.ya)
let vds_load_2  = v(vdd) - v(xdut.yb)

* n boosters: tail, inputs, sinks, folded cascodes, mirror output
let vds_na_tail = v(vdd) - v(xdut.bnat)
let vds_na_in1  = v(xdut.bnat) - v(xdut.bnaf1)
let vds_na_in2  = v(xdut.bnat) - v(xdut.bnaf2)
let vds_na_snk1 = v(xdut.bnaf1)
let vds_na_snk2 = v(xdut.bnaf2)
let vds_na_cas1 = v(xdut.bnad) - v(xdut.bnaf1)
let vds_na_cas2 = v(xdut.gna) - v(xdut.bnaf2)
let vds_na_mir  = v(vdd) - v(xdut.gna)
let vds_nb_tail = v(vdd) - v(xdut.bnbt)
let vds_nb_in1  = v(xdut.bnbt) - v(xdut.bnbf1)
let vds_nb_in2  = v(xdut.bnbt) - v(xdut.bnbf2)
let vds_nb_snk1 = v(xdut.bnbf1)
let vds_nb_snk2 = v(xdut.bnbf2)
let vds_nb_cas1 = v(xdut.bnbd) - v(xdut.bnbf1)
let vds_nb_cas2 = v(xdut.gnb) - v(xdut.bnbf2)
let vds_nb_mir  = v(vdd) - v(xdut.gnb)

* p boosters: tail, inputs, sources, folded cascodes, mirror output
let vds_pa_tail = v(xdut.bpat)
let vds_pa_in1  = v(xdut.bpaf1) - v(xdut.bpat)
let vds_pa_in2  = v(xdut.bpaf2) - v(xdut.bpat)
let vds_pa_src1 = v(vdd) - v(xdut.bpaf1)
let vds_pa_src2 = v(vdd) - v(xdut.bpaf2)
let vds_pa_cas1 = v(xdut.bpaf1) - v(xdut.bpad)
let vds_pa_cas2 = v(xdut.bpaf2) - v(xdut.gpa)
let vds_pa_mir  = v(xdut.gpa)
let vds_pb_tail = v(xdut.bpbt)
let vds_pb_in1  = v(xdut.bpbf1) - v(xdut.bpbt)
let vds_pb_in2  = v(xdut.bpbf2) - v(xdut.bpbt)
let vds_pb_src1 = v(vdd) - v(xdut.bpbf1)
let vds_pb_src2 = v(vdd) - v(xdut.bpbf2)
let vds_pb_cas1 = v(xdut.bpbf1) - v(xdut.bpbd)
let vds_pb_cas2 = v(xdut.bpbf2) - v(xdut.gpb)
let vds_pb_mir  = v(xdut.gpb)

print vds_tail vds_pair_a vds_pair_b vds_casc_n1 vds_casc_n2 vds_casc_p3 vds_casc_p4 vds_load_1 vds_load_2
print vds_na_tail vds_na_in1 vds_na_in2 vds_na_snk1 vds_na_snk2 vds_na_cas1 vds_na_cas2 vds_na_mir
print vds_nb_tail vds_nb_in1 vds_nb_in2 vds_nb_snk1 vds_nb_snk2 vds_nb_cas1 vds_nb_cas2 vds_nb_mir
print vds_pa_tail vds_pa_in1 vds_pa_in2 vds_pa_src1 vds_pa_src2 vds_pa_cas1 vds_pa_cas2 vds_pa_mir
print vds_pb_tail vds_pb_in1 vds_pb_in2 vds_pb_src1 vds_pb_src2 vds_pb_cas1 vds_pb_cas2 vds_pb_mir

.endc

* ------------------------------------------------------------------------
* Headroom
* ------------------------------------------------------------------------

.include slow_headroom.sp

.end
