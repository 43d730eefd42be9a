* ==========================================================================
* routed_timing.sp        phase lead, gaps and register deadline
* ==========================================================================

* Reads sig_ph1e, sig_ph1, sig_ph2 (switch gates), sig_load_hi, sig_load_lo
* (latch gates), sig_selects (sum of the DAC selects), vdd_level,
* first_period and nconv, periods of 50 ns.
*
* Gaps are taken at 10% of vdd, the ph1e lead at 50%, as in phases.sp. The
* register closes when the latch gates fall, and the first DAC select must
* rise after that by the latch and decoder delay.
.control
let mid = vdd_level / 2
let low = 0.1 * vdd_level
let lead_min = 1
let gap_min = 1
let margin_min = 1
let window_min = 1
let k = 0
while k < nconv
  let start = first_period + k * 50n
  let t_phase1 = start + 10n
  let t_phase2 = start + 40n
  let ph1e_fall = -1
  let ph1_fall = -1
  let ph1_off = -1
  let ph2_on = -1
  let ph2_off = -1
  let ph1e_on = -1
  let close_hi = -1
  let close_lo = -1
  let select_on = -1
  meas tran ph1e_fall when sig_ph1e=$&mid fall=1 td=$&t_phase1
  meas tran ph1_fall when sig_ph1=$&mid fall=1 td=$&t_phase1
  meas tran ph1_off when sig_ph1=$&low fall=1 td=$&t_phase1
  meas tran ph2_on when sig_ph2=$&low rise=1 td=$&t_phase1
  meas tran ph2_off when sig_ph2=$&low fall=1 td=$&t_phase2
  meas tran ph1e_on when sig_ph1e=$&low rise=1 td=$&t_phase2
  meas tran close_hi when sig_load_hi=$&mid fall=1 td=$&t_phase1
  meas tran close_lo when sig_load_lo=$&mid fall=1 td=$&t_phase1
  meas tran select_on when sig_selects=$&low rise=1 td=$&t_phase1
  if ph1e_fall < 0 or ph1_fall < 0 or ph1_off < 0 or ph2_on < 0 or ph2_off < 0 or ph1e_on < 0 or select_on < 0
    echo "ERROR: period $&k misses a phase or select edge"
  end
  let close = max(close_hi, close_lo)
  if close_hi < t_phase1 or close_lo < t_phase1 or close > start + 30n
    echo "ERROR: period $&k has a latch gate that does not close in the window"
  end
  let lead_min = min(lead_min, ph1_fall - ph1e_fall)
  let gap_min = min(gap_min, min(ph2_on - ph1_off, ph1e_on - ph2_off))
  let margin_min = min(margin_min, select_on - close)
  let window_min = min(window_min, close - ph1e_fall)
  let close_ns = (close - start) * 1e9
  echo "deadline $&k $&close_ns"
  let k = k + 1
end

let ph1e_lead_ns = lead_min * 1e9
let phase_gap_ns = gap_min * 1e9
let deadline_margin_ns = margin_min * 1e9
let decision_window_ns = window_min * 1e9
print ph1e_lead_ns phase_gap_ns deadline_margin_ns decision_window_ns
.endc
