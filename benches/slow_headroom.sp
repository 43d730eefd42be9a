* ==========================================================================
* slow_headroom.sp        slow_headroom from the levels and margins
* ==========================================================================

* Reads from the current plot the drain-source voltage of every stacked
* device and booster source and sink (vds_*), refn_level, refp_level,
* vcmi_v, out_cm_mv and out_cm1_mv, and from .csparam the margin, the level
* windows and cm_max_mv. A vector that is missing stops the run with an
* error, so that a bench that failed to measure one gives no figure.

.control

* Smallest drain-source voltage beyond the margin. A level outside its
* window or an output common mode beyond its limit counts as its distance
* past the edge, so that any of them makes the figure negative. Each vds is
* read through let, which stops on a missing vector where if alone would not.
let vds_min = vds_tail
foreach vds vds_pair_a vds_pair_b vds_casc_n1 vds_casc_n2 vds_casc_p3 vds_casc_p4 vds_load_1 vds_load_2 vds_na_tail vds_na_in1 vds_na_in2 vds_na_snk1 vds_na_snk2 vds_na_cas1 vds_na_cas2 vds_na_mir vds_nb_tail vds_nb_in1 vds_nb_in2 vds_nb_snk1 vds_nb_snk2 vds_nb_cas1 vds_nb_cas2 vds_nb_mir vds_pa_tail vds_pa_in1 vds_pa_in2 vds_pa_src1 vds_pa_src2 vds_pa_cas1 vds_pa_cas2 vds_pa_mir vds_pb_tail vds_pb_in1 vds_pb_in2 vds_pb_src1 vds_pb_src2 vds_pb_cas1 vds_pb_cas2 vds_pb_mir
  let vds_now = $vds
  if vds_now < vds_min
    let vds_min = vds_now
  end
end
let device_headroom = vds_min - margin

let refn_room = refn_level - refn_lo
if refn_hi - refn_level < refn_room
  let refn_room = refn_hi - refn_level
end
let refp_room = refp_level - refp_lo
if refp_hi - refp_level < refp_room
  let refp_room = refp_hi - refp_level
end
let vcmi_room = vcmi_v - vcmi_lo
if vcmi_hi - vcmi_v < vcmi_room
  let vcmi_room = vcmi_hi - vcmi_v
end
let cm_room = (cm_max_mv - abs(out_cm_mv)) / 1000
if (cm_max_mv - abs(out_cm1_mv)) / 1000 < cm_room
  let cm_room = (cm_max_mv - abs(out_cm1_mv)) / 1000
end

let slow_headroom_v = device_headroom
foreach room refn_room refp_room vcmi_room cm_room
  if $room < slow_headroom_v
    let slow_headroom_v = $room
  end
end
print device_headroom refn_room refp_room vcmi_room cm_room
print slow_headroom_v
.endc
