gain-boosted ota, differential loop margin
* ==========================================================================
* ota_loop.sp        phase margin of the drawn ota's differential loop
* ==========================================================================

* The drawn amplifier's own sign-off needs only this loop; the ota bench
* of the stage runs it with the DC sweep and the other loops.

.include ../build/xschem/bias.spice
.include ota_fast_fixture.sp

.control
set filetype=ascii
save all

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------

op
let out_cm_mv = 1000 * ((v(outp) + v(outn))/2 - v(vcm))
print out_cm_mv
if abs(out_cm_mv) > 5
  echo "ERROR: output common mode off vcm by more than 5 mV"
end
.endc

* ------------------------------------------------------------------------
* Differential loop
* ------------------------------------------------------------------------

.include ota_diff_loop.sp

.end
