gain-boosted ota in the slow mode, gain and loops
* ==========================================================================
* ota_slow.sp        ota with slow asserted: DC gain over the swing, the
*                    differential, common-mode and booster loops, and the
*                    input pair's gm/Id; its levels and margins are in the
*                    ota_slow_levels bench
* ==========================================================================

.include ../build/xschem/bias.spice

* --------------------------------------------------------------------------
* Parameters
* --------------------------------------------------------------------------

* Drain current of M1 per unit of ib_ota in the tt schematic operating
* point with slow asserted, so that gm/Id needs no device probe.
.param id_pair_ratio = 21.0
.csparam id_pair_ratio = {id_pair_ratio}

.include ota_slow_fixture.sp

.control
set filetype=ascii
save all

* ------------------------------------------------------------------------
* Reference current, for gm/Id
* ------------------------------------------------------------------------

op
let ib_ota_na = 1e9 * i(vib)
print ib_ota_na
set ib_ota_value = $&ib_ota_na

* ------------------------------------------------------------------------
* DC gain over the swing
* ------------------------------------------------------------------------

* The sweep spans twice the input that takes the output to the ends of the
* swing at the lowest gain met (ff); every point costs a gmin-stepped
* operating point under the kit's hsa mode, and the ERROR lines below fail a
* run whose sweep stops short of the swing. Its grid is the one of the
* +-40 uV sweep that it replaced, so the gain read is the same.
dc vofs -25u 25u 0.5u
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
print cm_pm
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
print cm1_pm
set cm1_pm_value = $&cm1_pm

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
print boost_n_ugf_khz boost_p_ugf_khz boost_n_pm boost_p_pm
set boost_n_value = $&boost_n_pm
set boost_p_value = $&boost_p_pm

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

* ------------------------------------------------------------------------
* Worse of the common-mode loops and of the booster loops
* ------------------------------------------------------------------------

.include slow_loops_judge.sp

.end
