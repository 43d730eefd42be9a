* ==========================================================================
* conversions.sp        per-conversion samples and power of a stage run
* ==========================================================================


.control
run
let tend = 100n + nconv * 50n
let mid = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]

* --------------------------------------------------------------------------
* Per conversion: input at the sample, residue held by the next stage
* --------------------------------------------------------------------------

* The held residue is read as the next stage's bottom-plate gate starts to
* fall (90% of vdd). Its top plates have let go by then, so the charge on
* them is fixed, and the bottom plates' own kick, which the real next stage
* would never see as charge on its summing nodes, is not yet in.
let vin_diff = v(vinp_s) - v(vinn_s)
let vheld_diff = (v(next_bp) - v(next_tp)) - (v(next_bn) - v(next_tn))
let next_lead = 1
let k = 0
while k < nconv
  let start = 100n + k * 50n
  let ts = start + 21n
  let tr = start + 48.8n
  let tedge = start + 40n
  let bottom_off = -1
  meas tran bottom_off when v(next_ph1)=$&high fall=1 td=$&tedge
  if bottom_off < 0
    echo "ERROR: conversion $&k has no next-stage bottom-plate fall"
  end
  meas tran vin find vin_diff at=$&ts
  meas tran vres find vheld_diff at=$&bottom_off
  meas tran vop find v(voutp) at=$&tr
  meas tran von find v(voutn) at=$&tr
  meas tran b1 find v(d1) at=$&tr
  meas tran b0 find v(d0) at=$&tr
  let cm = (vop + von) / 2 - 0.9
  echo "conv $&k $&vin $&vres $&b1 $&b0 $&cm"

  let ph2_off = -1
  let top_off = -1
  meas tran ph2_off when v(xdut.ph2_s)=$&mid fall=1 td=$&tedge
  meas tran top_off when v(next_ph1e)=$&mid fall=1 td=$&tedge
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
