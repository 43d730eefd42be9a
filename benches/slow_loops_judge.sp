* ==========================================================================
* slow_loops_judge.sp        worse common-mode and booster loop margins
* ==========================================================================

* Reads the margins of the amplify-phase and sampling-phase common-mode
* loops and of the n and p booster loops from the variables cm_pm_value,
* cm1_pm_value, boost_n_value and boost_p_value. A missing one is an ERROR,
* since the worse of two must never be read from one alone.

.control
if $?cm_pm_value = 0
  echo "ERROR: no amplify-phase common-mode margin"
end
if $?cm1_pm_value = 0
  echo "ERROR: no sampling-phase common-mode margin"
end
if $?boost_n_value = 0
  echo "ERROR: no n booster margin"
end
if $?boost_p_value = 0
  echo "ERROR: no p booster margin"
end

let cm_amplify = $cm_pm_value
let cm_sampling = $cm1_pm_value
let slow_cm_phase_margin_deg = cm_amplify
if cm_sampling < cm_amplify
  let slow_cm_phase_margin_deg = cm_sampling
end

let boost_n = $boost_n_value
let boost_p = $boost_p_value
let slow_boost_phase_margin_deg = boost_n
if boost_p < boost_n
  let slow_boost_phase_margin_deg = boost_p
end
print slow_cm_phase_margin_deg slow_boost_phase_margin_deg
.endc
