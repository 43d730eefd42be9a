stage on the routed logic, phase lead, gaps and register deadline
* ==========================================================================
* routed.sp        stage conversions on the placed and routed logic
* ==========================================================================

.csparam nconv=4

* --------------------------------------------------------------------------
* Held inputs: 0, +350, -350 and +140 mV differential
* --------------------------------------------------------------------------

* The last input sits 15 mV over the high threshold, so that comparator
* decides late in the window.
vinp_src vinp_s 0 pwl(0 0.9 123n 0.9 123.5n 1.075 173n 1.075 173.5n 0.725 223n 0.725 223.5n 0.97 300n 0.97)
vinn_src vinn_s 0 pwl(0 0.9 123n 0.9 123.5n 0.725 173n 0.725 173.5n 1.075 223n 1.075 223.5n 0.83 300n 0.83)
rinp vinp_s vinp 100
rinn vinn_s vinn 100

* The stage with mdac_logic_routed in place of the mapped logic, written
* by make flow from spice/mdac_stage.spice
.include ../build/flow/mdac_stage_routed.spice
.include stage_fixture.sp

.save v(xdut.ph1_s) v(xdut.ph1e) v(xdut.dp) v(xdut.dz) v(xdut.dm)
.save v(xdut.xlogic.load_hi) v(xdut.xlogic.load_lo)

.tran 0.1n 305n

.include conversions.sp

* --------------------------------------------------------------------------
* Phase lead, gaps and register deadline at the switch gates
* --------------------------------------------------------------------------

* Gaps are taken at 10% of vdd, the ph1e lead at 50%, as in phases.sp. The
* register closes when the latch gates fall, and the first DAC select must
* rise after that by the latch and decoder delay.
.control
let mid = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let selects = v(xdut.dp) + v(xdut.dz) + v(xdut.dm)
let lead_min = 1
let gap_min = 1
let margin_min = 1
let window_min = 1
let k = 0
while k < nconv
  let start = 100n + k * 50n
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
  meas tran ph1e_fall when v(xdut.ph1e)=$&mid fall=1 td=$&t_phase1
  meas tran ph1_fall when v(xdut.ph1_s)=$&mid fall=1 td=$&t_phase1
  meas tran ph1_off when v(xdut.ph1_s)=$&low fall=1 td=$&t_phase1
  meas tran ph2_on when v(xdut.ph2_s)=$&low rise=1 td=$&t_phase1
  meas tran ph2_off when v(xdut.ph2_s)=$&low fall=1 td=$&t_phase2
  meas tran ph1e_on when v(xdut.ph1e)=$&low rise=1 td=$&t_phase2
  meas tran close_hi when v(xdut.xlogic.load_hi)=$&mid fall=1 td=$&t_phase1
  meas tran close_lo when v(xdut.xlogic.load_lo)=$&mid fall=1 td=$&t_phase1
  meas tran select_on when selects=$&low rise=1 td=$&t_phase1
  if ph1e_fall < 0 or ph1_fall < 0 or ph1_off < 0 or ph2_on < 0 or ph2_off < 0 or ph1e_on < 0 or select_on < 0
    echo "ERROR: conversion $&k misses a phase or select edge"
  end
  let close = max(close_hi, close_lo)
  if close_hi < t_phase1 or close_lo < t_phase1 or close > start + 30n
    echo "ERROR: conversion $&k has a latch gate that does not close in the window"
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

.end
