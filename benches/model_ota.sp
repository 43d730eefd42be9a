ota open-loop gain against output voltage, for the model
* ==========================================================================
* model_ota.sp        open-loop gain table of the ota
* ==========================================================================

.param vcm = 0.9

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------

Vdd    vdd      0        {vdd}
Vss    vss      0        0
Vcm    vcm      0        {vcm}

xbias  vdd vss ibias vcmi vss bias

* --------------------------------------------------------------------------
* Amplifier in the amplify phase, loop open at DC
* --------------------------------------------------------------------------

Xdut vdd vss gp gn outp outn cmc cmbias ibias vss ota

* At DC the summing nodes sit at vcmi, so the ota gates are tied to vcmi
* plus the swept offset and the loop is open. Only DC sweeps are run, so
* the 1 Tohm paths that the ota bench needs for its AC loops are left out.
Vofs   gp   vcmi  dc 0
Vofn   gn   vcmi  dc 0

XCfp   outp gn    sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCfn   outn gp    sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCsp   gp   vcm   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCsn   gn   vcm   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1

* next-stage sampling copy
XLp1   outp vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLp2   outp vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn1   outn vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn2   outn vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1

* cmfb sense capacitors, C1 across C2
XC2p   outp cmc   sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC2n   outn cmc   sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC1p   outp cmc   sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
XC1n   outn cmc   sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1

* The switched-capacitor CMFB has no DC path, so its converged relation
* drives the control node.
Ecm    cmc  0     vol='v(cmbias) + (v(outp) + v(outn))/2 - v(vcm)'

.control
save outp outn
op

* ------------------------------------------------------------------------
* Sweeps out from zero offset, widened until the output passes +-0.6 V
* ------------------------------------------------------------------------

* Each side starts from the operating point, so no point begins at a rail.
* Many points of the extracted ota need gmin stepping, which costs about
* 0.1 s each, so the wider sweeps use a quarter of the points.
* wrdata writes each side's output and gain as gain_WIDTH_SIDE.data in the
* run folder.
set finished = 0
foreach width 20u 200u 2m
  if $finished = 0
    echo "gain_attempt $width"
    let step = $width / 100
    if step > 2e-7
      let step = $width / 25
    end
    dc vofs 0 $width $&step
    let vod = v(outp) - v(outn)
    let gain = abs(deriv(vod))
    wrdata gain_{$width}_pos vod gain
    let vod_hi = vecmax(vod)
    set vod_hi = $&vod_hi

    let step = -1 * $width / 100
    if step < -2e-7
      let step = -1 * $width / 25
    end
    dc vofs 0 -$width $&step
    let vod = v(outp) - v(outn)
    let gain = abs(deriv(vod))
    wrdata gain_{$width}_neg vod gain
    let vod_lo = vecmin(vod)
    let vod_hi = $vod_hi
    print vod_lo vod_hi
    if vod_hi > 0.6 and vod_lo < -0.6
      set finished = 1
    end
  end
end
if $finished = 0
  echo "ERROR: the output does not pass +-0.6 V within 2 mV of input offset"
end
.endc

.end
