* ==========================================================================
* conversions.sp        per-conversion samples and power of a stage run
* ==========================================================================

* KLU in place of the default Sparse solver saves a quarter to a third of the
* CPU time and moves no figure beyond numerical noise. A deck that runs .noise
* must not include this file, since KLU breaks .noise.
.options klu

.control
run
let tend = 100n + nconv * 50n
let mid = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]

* --------------------------------------------------------------------------
* Per conversion: input at the sample, residue held by the next stage
* --------------------------------------------------------------------------

* The held residue is read halfway between the next stage's top plates
* letting go (boosted gate down to 10% of vdd) and its bottom-plate gates
* starting to move. The charge on the top plates is fixed from then on, and the
* bottom plates still follow the settled outputs. A read after the bottom
* plates let go would add their kick, which the real next stage never sees
* as charge.
let vin_diff = v(vinp_s) - v(vinn_s)
let vheld_diff = (v(next_bp) - v(next_tp)) - (v(next_bn) - v(next_tn))
let next_lead = 1
let k = 0
while k < nconv
  let start = 100n + k * 50n
  let ts = start + 21n
  let tr = start + 48.8n
  let tedge = start + 40n
  let top_open = -1
  let bottom_start = -1
  meas tran top_open when v(xnext_top.gate)=$&low fall=1 td=$&tedge
  let bottom_b_start = -1
  meas tran bottom_start when v(next_ph1)=$&high fall=1 td=$&tedge
  meas tran bottom_b_start when v(next_ph1_b)=$&low rise=1 td=$&tedge
  let bottom_start = min(bottom_start, bottom_b_start)
  if top_open < 0 or bottom_start < 0
    echo "ERROR: conversion $&k has no next-stage top-plate or bottom-plate fall"
  end
  if top_open > bottom_start
    echo "ERROR: conversion $&k next-stage bottom plates let go before the top plates"
  end
  meas tran vin find vin_diff at=$&ts
  let held_at = (top_open + bottom_start) / 2
  meas tran vres find vheld_diff at=$&held_at
  meas tran vop find v(voutp) at=$&tr
  meas tran von find v(voutn) at=$&tr
  meas tran b1 find v(d1) at=$&tr
  meas tran b0 find v(d0) at=$&tr
  let cm = (vop + von) / 2 - 0.9
  echo "conv $&k $&vin $&vres $&b1 $&b0 $&cm"
  let vout = vop - von
  echo "own $&k $&vout"

  let ph2_off = -1
  let top_off = -1
  meas tran ph2_off when v(xdut.ph2_s)=$&mid fall=1 td=$&tedge
  meas tran top_off when v(xnext_top.gate)=$&mid fall=1 td=$&tedge
  if ph2_off < 0 or top_off < 0
    echo "ERROR: conversion $&k has no ph2 or next-stage top-plate fall"
  else
    let next_lead = min(next_lead, ph2_off - top_off)
  end
  let k = k + 1
end

let next_lead_ns = next_lead * 1e9

* --------------------------------------------------------------------------
* Power from every supply and reference over the counted conversions
* --------------------------------------------------------------------------

meas tran ivdd avg i(vdd) from=100n to=$&tend
meas tran irp avg i(vrefp_src) from=100n to=$&tend
meas tran irn avg i(vrefn_src) from=100n to=$&tend
meas tran irpl avg i(vrefpl_src) from=100n to=$&tend
meas tran irnl avg i(vrefnl_src) from=100n to=$&tend
meas tran icm avg i(vcm_src) from=100n to=$&tend
let power_mw = -(v(vdd)[0] * ivdd + 1.15 * (irp + irpl) + 0.65 * (irn + irnl) + 0.9 * icm) * 1e3
let vrefp_ua = -irp * 1e6
print power_mw vrefp_ua next_lead_ns
.endc
