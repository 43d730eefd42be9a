* ==========================================================================
* bias_slow_judge.sp        slow bias figures, worse of step and ramp
* ==========================================================================

* Reads from the current plot the settling times t_ib_step, t_vc_step,
* t_ib_ramp and t_vc_ramp, the final currents ib_*_end, ir_*_end and
* ipu_*_end of the step and ramp runs, and sink_na. A missing vector stops
* the run with an error, so that a bench that failed to measure one gives
* no figure.

.control
* from the supply reaching its value; already settled counts as zero
let t_step = (t_ib_step + t_vc_step + abs(t_ib_step - t_vc_step)) / 2 - 100n
let t_ramp = (t_ib_ramp + t_vc_ramp + abs(t_ib_ramp - t_vc_ramp)) / 2 - 5u
let step_us = (t_step + abs(t_step)) / 2 * 1e6
let ramp_us = (t_ramp + abs(t_ramp)) / 2 * 1e6
let startup_us = (step_us + ramp_us + abs(step_us - ramp_us)) / 2
print step_us ramp_us startup_us

* ------------------------------------------------------------------------
* Start-up sink against the pull-up
* ------------------------------------------------------------------------

let pullup_step_na = 1e9 * abs(ipu_step_end)
let pullup_ramp_na = 1e9 * abs(ipu_ramp_end)
let ratio_step = sink_na / pullup_step_na
let ratio_ramp = sink_na / pullup_ramp_na
let sink_ratio = (ratio_step + ratio_ramp - abs(ratio_step - ratio_ramp)) / 2
print sink_na pullup_step_na pullup_ramp_na sink_ratio

* ------------------------------------------------------------------------
* Reference current and its resistor branch
* ------------------------------------------------------------------------

* design value of the slow reference at tt, n Vt ln(4) / R
let design_na = 65
let ib_step_na = 1e9 * ib_step_end
let ib_ramp_na = 1e9 * ib_ramp_end
let dev_step = 100 * (ib_step_na / design_na - 1)
let dev_ramp = 100 * (ib_ramp_na / design_na - 1)
let bias_current_pct = dev_ramp
if abs(dev_step) > abs(dev_ramp)
  let bias_current_pct = dev_step
end

let ir_step_na = 1e9 * abs(ir_step_end)
let ir_ramp_na = 1e9 * abs(ir_ramp_end)
let branch_step = ib_step_na / ir_step_na
let branch_ramp = ib_ramp_na / ir_ramp_na
let bias_ratio = branch_ramp
if abs(ln(branch_step)) > abs(ln(branch_ramp))
  let bias_ratio = branch_step
end
print ib_step_na ib_ramp_na ir_step_na ir_ramp_na bias_current_pct bias_ratio
.endc
