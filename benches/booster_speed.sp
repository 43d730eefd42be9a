* ==========================================================================
* booster_speed.sp        booster unity-gain frequencies against the loop
* ==========================================================================

* Reads boost_n_ugf_mhz and boost_p_ugf_mhz from the current plot, and the
* loop's unity-gain frequency and second pole from $loop_mhz and $p2_value.

.control
let boost_slow_mhz = boost_n_ugf_mhz
let boost_fast_mhz = boost_p_ugf_mhz
if boost_p_ugf_mhz < boost_n_ugf_mhz
  let boost_slow_mhz = boost_p_ugf_mhz
  let boost_fast_mhz = boost_n_ugf_mhz
end
let booster_speed = boost_slow_mhz / $loop_mhz
let p2_over_booster = $p2_value / boost_fast_mhz
print booster_speed p2_over_booster
.endc
