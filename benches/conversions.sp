* ==========================================================================
* conversions.sp        per-conversion samples and power of a stage run
* ==========================================================================


.control
run
let tend = 100n + nconv * 50n

* --------------------------------------------------------------------------
* Per conversion: input at the sample, residue when the next stage samples
* --------------------------------------------------------------------------

let vin_diff = v(vinp_s) - v(vinn_s)
let vout_diff = v(voutp) - v(voutn)
let k = 0
while k < nconv
  let ts = 100n + k * 50n + 21n
  let tr = 100n + k * 50n + 48.8n
  meas tran vin find vin_diff at=$&ts
  meas tran vres find vout_diff at=$&tr
  meas tran vop find v(voutp) at=$&tr
  meas tran von find v(voutn) at=$&tr
  meas tran b1 find v(d1) at=$&tr
  meas tran b0 find v(d0) at=$&tr
  let cm = (vop + von) / 2 - 0.9
  echo "conv $&k $&vin $&vres $&b1 $&b0 $&cm"
  let k = k + 1
end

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
print power_mw vrefp_ua
.endc
