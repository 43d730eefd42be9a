* ==========================================================================
* ota_diff_loop.sp        differential loop gain and phase margin
* ==========================================================================

* Breaks the differential loop at the ota gates of ota_fixture.sp; sets
* $loop_mhz and $p2_value for the booster-speed figure.

.control
ac dec 20 1e4 1e10
let tdiff = -(v(snp) - v(snn)) / (v(gp) - v(gn))
let tdiff_db = db(tdiff)
let tdiff_ph = 180 / pi * cph(tdiff)
wrdata loop_gain.txt tdiff_db tdiff_ph
meas ac loop_ugf_hz when tdiff_db = 0
meas ac tdiff_ph_ugf find tdiff_ph at = loop_ugf_hz
let phase_margin_deg = 180 + tdiff_ph_ugf
let aol = (v(outp) - v(outn)) / (v(gp) - v(gn))
let aol_db = db(aol)
let aol_ph = 180 / pi * cph(aol)
meas ac gbw_hz when aol_db = 0
meas ac p2_hz when aol_ph = -135 fall = last
let gbw_mhz = gbw_hz / 1e6
let beta_gbw_mhz = loop_ugf_hz / 1e6
let p2_mhz = p2_hz / 1e6
print phase_margin_deg gbw_mhz beta_gbw_mhz p2_mhz
set loop_mhz = $&beta_gbw_mhz
set p2_value = $&p2_mhz
.endc
