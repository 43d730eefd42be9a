gain-boosted ota in the slow mode, levels, margins and loops
* ==========================================================================
* ota_slow.sp        ota with slow asserted, weak-inversion checks
* ==========================================================================

.include ../build/xschem/bias.spice

* --------------------------------------------------------------------------
* Parameters
* --------------------------------------------------------------------------

.param vcm   = 0.9
.param vslow = {vdd}

* Gate capacitance copied onto the broken loops: cgg of M1 and of MT3 in
* the tt schematic operating point with slow asserted.
.param cgate_in  = 58f
.param cgate_cmc = 136f

* Drain current of M1 per unit of ib_ota in the tt schematic operating
* point with slow asserted, so that gm/Id needs no device probe.
.param id_pair_ratio = 21.0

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

.csparam margin = {margin} id_pair_ratio = {id_pair_ratio}
.csparam refn_lo = {refn_lo} refn_hi = {refn_hi} refp_lo = {refp_lo} refp_hi = {refp_hi}
.csparam vcmi_lo = {vcmi_lo} vcmi_hi = {vcmi_hi} cm_max_mv = {cm_max_mv}

.include ota_fixture.sp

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
set ib_ota_value = $&ib_ota_na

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

* ------------------------------------------------------------------------
* Headroom
* ------------------------------------------------------------------------

* Smallest drain-source voltage beyond the margin. A level outside its
* window or an output common mode beyond its limit counts as its distance
* past the edge, so that any of them makes the figure negative.
let vds_min = vds_tail
foreach vds vds_pair_a vds_pair_b vds_casc_n1 vds_casc_n2 vds_casc_p3 vds_casc_p4 vds_load_1 vds_load_2 vds_na_tail vds_na_in1 vds_na_in2 vds_na_snk1 vds_na_snk2 vds_na_cas1 vds_na_cas2 vds_na_mir vds_nb_tail vds_nb_in1 vds_nb_in2 vds_nb_snk1 vds_nb_snk2 vds_nb_cas1 vds_nb_cas2 vds_nb_mir vds_pa_tail vds_pa_in1 vds_pa_in2 vds_pa_src1 vds_pa_src2 vds_pa_cas1 vds_pa_cas2 vds_pa_mir vds_pb_tail vds_pb_in1 vds_pb_in2 vds_pb_src1 vds_pb_src2 vds_pb_cas1 vds_pb_cas2 vds_pb_mir
  if $vds < vds_min
    let vds_min = $vds
  end
end
let device_headroom = vds_min - margin

let refn_room = refn_level - refn_lo
if refn_hi - refn_level < refn_room
  let refn_room = refn_hi - refn_level
end
let refp_room = refp_level - refp_lo
if refp_hi - refp_level < refp_room
  let refp_room = refp_hi - refp_level
end
let vcmi_room = vcmi_v - vcmi_lo
if vcmi_hi - vcmi_v < vcmi_room
  let vcmi_room = vcmi_hi - vcmi_v
end
let cm_room = (cm_max_mv - abs(out_cm_mv)) / 1000
if (cm_max_mv - abs(out_cm1_mv)) / 1000 < cm_room
  let cm_room = (cm_max_mv - abs(out_cm1_mv)) / 1000
end

let slow_headroom_v = device_headroom
foreach room refn_room refp_room vcmi_room cm_room
  if $room < slow_headroom_v
    let slow_headroom_v = $room
  end
end
print device_headroom refn_room refp_room vcmi_room cm_room
print slow_headroom_v

* ------------------------------------------------------------------------
* DC gain over the swing
* ------------------------------------------------------------------------

dc vofs -40u 40u 0.5u
let vod = v(outp) - v(outn)
let gain = abs(deriv(vod))
let n = length(vod)
let k = 0
let gmin = 1e12
while k < n
  if abs(vod[k]) <= 0.5
    if gain[k] < gmin
      let gmin = gain[k]
    end
  end
  let k = k + 1
end
let vod_lo = vecmin(vod)
let vod_hi = vecmax(vod)
let slow_dc_gain_db = 20 * log10(gmin)
if vod_lo > -0.5
  echo "ERROR: sweep does not reach the low end of the swing"
end
if vod_hi < 0.5
  echo "ERROR: sweep does not reach the high end of the swing"
end
print slow_dc_gain_db vod_lo vod_hi

* ------------------------------------------------------------------------
* Differential loop
* ------------------------------------------------------------------------

ac dec 20 100 1e9
let tdiff = -(v(snp) - v(snn)) / (v(gp) - v(gn))
let tdiff_db = db(tdiff)
let tdiff_ph = 180 / pi * cph(tdiff)
meas ac loop_ugf_hz when tdiff_db = 0
meas ac tdiff_ph_ugf find tdiff_ph at = loop_ugf_hz
let slow_phase_margin_deg = 180 + tdiff_ph_ugf
let slow_beta_gbw_khz = loop_ugf_hz / 1e3
print slow_phase_margin_deg slow_beta_gbw_khz

* ------------------------------------------------------------------------
* Common-mode loops, amplify and sampling phases
* ------------------------------------------------------------------------

alter vacp acmag = 0
alter vacn acmag = 0
alter vacc acmag = 1
ac dec 20 100 1e9
let tcm = -v(cms) / v(cmc)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac cm_ugf_hz when tcm_db = 0
meas ac tcm_ph_ugf find tcm_ph at = cm_ugf_hz
let cm_pm = 180 + tcm_ph_ugf
set cm_pm_value = $&cm_pm

alter vacc acmag = 0
alter vacc1 acmag = 1
ac dec 20 100 1e9
let tcm1 = -v(cms1) / v(cmc1)
let tcm1_db = db(tcm1)
let tcm1_ph = 180 / pi * cph(tcm1)
meas ac cm1_ugf_hz when tcm1_db = 0
meas ac tcm1_ph_ugf find tcm1_ph at = cm1_ugf_hz
let cm1_pm = 180 + tcm1_ph_ugf

let slow_cm_phase_margin_deg = cm1_pm
if $cm_pm_value < cm1_pm
  let slow_cm_phase_margin_deg = $cm_pm_value
end
print cm1_pm slow_cm_phase_margin_deg

* ------------------------------------------------------------------------
* Booster loops
* ------------------------------------------------------------------------

alter vacc1 acmag = 0
alter iprn acmag = 1u
alter iprp acmag = 1u
ac dec 20 100 1e9
let hn = v(xdut.xa) / v(xdut.refn)
let tn = hn / (1 - hn)
let tn_db = db(tn)
let tn_ph = 180 / pi * cph(tn)
let hp = (v(vdd) - v(xdut.ya)) / (v(vdd) - v(xdut.refp))
let tp = hp / (1 - hp)
let tp_db = db(tp)
let tp_ph = 180 / pi * cph(tp)
meas ac boost_n_ugf_hz when tn_db = 0
meas ac tn_ph_ugf find tn_ph at = boost_n_ugf_hz
meas ac boost_p_ugf_hz when tp_db = 0
meas ac tp_ph_ugf find tp_ph at = boost_p_ugf_hz
let boost_n_pm = 180 + tn_ph_ugf
let boost_p_pm = 180 + tp_ph_ugf
let boost_n_ugf_khz = boost_n_ugf_hz / 1e3
let boost_p_ugf_khz = boost_p_ugf_hz / 1e3
let slow_boost_phase_margin_deg = boost_n_pm
if boost_p_pm < boost_n_pm
  let slow_boost_phase_margin_deg = boost_p_pm
end
print boost_n_ugf_khz boost_p_ugf_khz boost_n_pm boost_p_pm slow_boost_phase_margin_deg

* ------------------------------------------------------------------------
* Input pair gm/Id
* ------------------------------------------------------------------------

* 1 nF across the outputs swamps their own capacitance and conductance at
* 1 kHz, so the differential output current is gm times half the input.
alter iprn acmag = 0
alter iprp acmag = 0
alter vacp acmag = 0.5
alter vacn acmag = -0.5
alter cgm = 1n
ac lin 1 1e3 1e3
let vid = mag(v(gp) - v(gn))
let vod_ac = mag(v(outp) - v(outn))
let gm_pair = 2 * vod_ac * 2 * pi * 1e3 * 1e-9 / vid
let id_pair = id_pair_ratio * $ib_ota_value * 1e-9
let slow_gm_id = gm_pair / id_pair
print gm_pair id_pair slow_gm_id
.endc

.end
