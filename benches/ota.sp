gain-boosted ota, dc gain and loop margins
* ==========================================================================
* ota.sp        gain, loop margins and operating point of the ota
* ==========================================================================

.include ../build/xschem/bias.spice

* --------------------------------------------------------------------------
* Parameters
* --------------------------------------------------------------------------

* Headroom margins: vdsat of the device in the ss schematic run plus 50 mV.
* ss has the least headroom, and tt and ff keep over 50 mV above their own
* vdsat with these values.
.param m_tail    = 0.21
.param m_pair    = 0.115
.param m_casc_n  = 0.12
.param m_casc_p  = 0.21
.param m_load    = 0.20
.param m_bn_sink = 0.42
.param m_bn_top  = 0.36
.param m_bn_bot  = 0.17
.param m_bp_src  = 0.27
.param m_bp_top  = 0.18
.param m_bp_bot  = 0.23
.csparam m_tail = {m_tail} m_pair = {m_pair} m_casc_n = {m_casc_n} m_casc_p = {m_casc_p}
.csparam m_load = {m_load} m_bn_sink = {m_bn_sink} m_bn_top = {m_bn_top} m_bn_bot = {m_bn_bot}
.csparam m_bp_src = {m_bp_src} m_bp_top = {m_bp_top} m_bp_bot = {m_bp_bot}

.include ota_fast_fixture.sp

.control
set filetype=ascii
save all

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------

op
let out_cm_mv = 1000 * ((v(outp) + v(outn))/2 - v(vcm))
let out_cm1_mv = 1000 * ((v(outp1) + v(outn1))/2 - v(vcm))
let cmc_v = v(cmc)
let cmbias_v = v(cmbias)
let vcmi_v = v(vcmi)
let tail_v = v(xdut.tail)
let refn_v = v(xdut.refn)
let refp_v = v(xdut.refp)
let ota_power_mw = 1000 * v(vdd) * abs(i(vota))

* headroom of every stacked device, less its margin
let hr_tail    = v(xdut.tail) - m_tail
let hr_pair_a  = v(xdut.xa) - v(xdut.tail) - m_pair
let hr_pair_b  = v(xdut.xb) - v(xdut.tail) - m_pair
let hr_casc_n1 = v(outn) - v(xdut.xa) - m_casc_n
let hr_casc_n2 = v(outp) - v(xdut.xb) - m_casc_n
let hr_casc_p3 = v(xdut.ya) - v(outn) - m_casc_p
let hr_casc_p4 = v(xdut.yb) - v(outp) - m_casc_p
let hr_load_1  = v(vdd) - v(xdut.ya) - m_load
let hr_load_2  = v(vdd) - v(xdut.yb) - m_load
let hr_bna_snk = v(xdut.bnaf2) - m_bn_sink
let hr_bnb_snk = v(xdut.bnbf2) - m_bn_sink
let hr_bpa_src = v(vdd) - v(xdut.bpaf2) - m_bp_src
let hr_bpb_src = v(vdd) - v(xdut.bpbf2) - m_bp_src

* booster outputs and the range each can drive
let gna_v   = v(xdut.gna)
let gnb_v   = v(xdut.gnb)
let gn_min  = v(xdut.bnaf2) + m_bn_bot
let gn_max  = v(vdd) - m_bn_top
let gpa_v   = v(xdut.gpa)
let gpb_v   = v(xdut.gpb)
let gp_min  = m_bp_bot
let gp_max  = v(xdut.bpaf2) - m_bp_top
let hr_gna_lo = gna_v - gn_min
let hr_gna_hi = gn_max - gna_v
let hr_gnb_lo = gnb_v - v(xdut.bnbf2) - m_bn_bot
let hr_gnb_hi = gn_max - gnb_v
let hr_gpa_lo = gpa_v - gp_min
let hr_gpa_hi = gp_max - gpa_v
let hr_gpb_lo = gpb_v - gp_min
let hr_gpb_hi = v(xdut.bpbf2) - m_bp_top - gpb_v

print out_cm_mv out_cm1_mv cmc_v cmbias_v vcmi_v tail_v refn_v refp_v ota_power_mw
print gn_min gna_v gn_max gp_min gpa_v gp_max
print hr_tail hr_pair_a hr_casc_n1 hr_casc_p3 hr_load_1 hr_bna_snk hr_bpa_src
print hr_gna_lo hr_gna_hi hr_gpa_lo hr_gpa_hi

* A wrong DC state ends the run with an error line, which voids every figure.
if abs(out_cm_mv) > 5
  echo "ERROR: output common mode off vcm by more than 5 mV"
end
if abs(out_cm1_mv) > 5
  echo "ERROR: sampling-phase output common mode off vcm by more than 5 mV"
end
let hr_min = hr_tail
foreach margin hr_pair_a hr_pair_b hr_casc_n1 hr_casc_n2 hr_casc_p3 hr_casc_p4 hr_load_1 hr_load_2 hr_bna_snk hr_bnb_snk hr_bpa_src hr_bpb_src hr_gna_lo hr_gna_hi hr_gnb_lo hr_gnb_hi hr_gpa_lo hr_gpa_hi hr_gpb_lo hr_gpb_hi
  if $margin < hr_min
    let hr_min = $margin
  end
end
print hr_min
if hr_min < 0
  echo "ERROR: a stacked device or booster output is short of its margin"
end

* ------------------------------------------------------------------------
* DC gain over the swing
* ------------------------------------------------------------------------

* A 1 uV step keeps each slope within the swing: at 95 dB a 10 uV step moved
* the output 0.5 V and read the gain between points outside it. The sweep
* spans about twice the input that takes the output to the ends of the swing
* at the lowest gain met, and the ERROR lines below fail a run whose sweep
* stops short of the swing.
dc vofs -60u 60u 1u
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
let dc_gain_db = 20 * log10(gmin)
if vod_lo > -0.5
  echo "ERROR: sweep does not reach the low end of the swing"
end
if vod_hi < 0.5
  echo "ERROR: sweep does not reach the high end of the swing"
end
print dc_gain_db vod_lo vod_hi

.endc

* ------------------------------------------------------------------------
* Differential loop
* ------------------------------------------------------------------------

.include ota_diff_loop.sp

.control
* ------------------------------------------------------------------------
* Common-mode loop, amplify phase
* ------------------------------------------------------------------------

alter vacp acmag = 0
alter vacn acmag = 0
alter vacc acmag = 1
ac dec 20 1e4 1e10
let tcm = -v(cms) / v(cmc)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac cm_ugf_hz when tcm_db = 0
meas ac tcm_ph_ugf find tcm_ph at = cm_ugf_hz
let cm_phase_margin_deg = 180 + tcm_ph_ugf
let cm_ugf_mhz = cm_ugf_hz / 1e6
print cm_phase_margin_deg cm_ugf_mhz

* ------------------------------------------------------------------------
* Common-mode loop, sampling phase
* ------------------------------------------------------------------------

alter vacc acmag = 0
alter vacc1 acmag = 1
ac dec 20 1e4 1e10
let tcm1 = -v(cms1) / v(cmc1)
let tcm1_db = db(tcm1)
let tcm1_ph = 180 / pi * cph(tcm1)
meas ac cm1_ugf_hz when tcm1_db = 0
meas ac tcm1_ph_ugf find tcm1_ph at = cm1_ugf_hz
let cm1_phase_margin_deg = 180 + tcm1_ph_ugf
let cm1_ugf_mhz = cm1_ugf_hz / 1e6
print cm1_phase_margin_deg cm1_ugf_mhz

* ------------------------------------------------------------------------
* Booster loops
* ------------------------------------------------------------------------

* A small current into each booster reference gives the closed-loop
* transfer H from reference to regulated node, and the loop gain is H/(1-H).
alter vacc1 acmag = 0
alter iprn acmag = 1u
alter iprp acmag = 1u
ac dec 20 1e4 1e10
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
let boost_n_ugf_mhz = boost_n_ugf_hz / 1e6
let boost_p_ugf_mhz = boost_p_ugf_hz / 1e6
let boost_n_dc_db = tn_db[0]
let boost_p_dc_db = tp_db[0]
let boost_phase_margin_deg = boost_n_pm
if boost_p_pm < boost_n_pm
  let boost_phase_margin_deg = boost_p_pm
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------

print boost_n_dc_db boost_p_dc_db boost_n_ugf_mhz boost_p_ugf_mhz boost_n_pm boost_p_pm
print boost_phase_margin_deg
.endc

.include booster_speed.sp

.end
