amplify-phase noise of the ota in the slow mode
* ==========================================================================
* noise_slow.sp        input-referred noise with slow asserted
* ==========================================================================

.include ../build/xschem/bias.spice

* --------------------------------------------------------------------------
* Parameters
* --------------------------------------------------------------------------

.param vcm   = 0.9
.param vslow = {vdd}

* Every stacked device and booster source and sink keeps about 4 Vt.
.param margin = 0.1

* level windows
.param refn_lo   = 0.1
.param refn_hi   = 0.4
.param refp_lo   = 0.1
.param refp_hi   = 0.45
.param vcmi_lo   = 0.55
.param vcmi_hi   = 0.75
.param cm_max_mv = 10

.csparam margin = {margin}
.csparam refn_lo = {refn_lo} refn_hi = {refn_hi} refp_lo = {refp_lo} refp_hi = {refp_hi}
.csparam vcmi_lo = {vcmi_lo} vcmi_hi = {vcmi_hi} cm_max_mv = {cm_max_mv}

.include noise_fixture.sp

.control
set filetype=ascii
save all

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------

op
let out_cm_mv  = 1000 * ((v(outp) + v(outn))/2 - v(vcm))
let cmc_v      = v(cmc)
let cmbias_v   = v(cmbias)
let vcmi_v     = v(vcmi)
let tail_v     = v(xdut.tail)
let refn_level = v(xdut.refn) - v(xdut.tail)
let refp_level = v(vdd) - v(xdut.refp)
let temp_k     = v(tk)
print out_cm_mv cmc_v cmbias_v vcmi_v tail_v refn_level refp_level temp_k

* booster outputs
let gna_v = v(xdut.gna)
let gnb_v = v(xdut.gnb)
let gpa_v = v(xdut.gpa)
let gpb_v = v(xdut.gpb)
print gna_v gnb_v gpa_v gpb_v

* drain-source voltage of every stacked device
let vds_tail    = v(xdut.tail)
let vds_pair_a  = v(xdut.xa) - v(xdut.tail)
let vds_pair_b  = v(xdut.xb) - v(xdut.tail)
let vds_casc_n1 = v(outn) - v(xdut.xa)
let vds_casc_n2 = v(outp) - v(xdut.xb)
let vds_casc_p3 = v(xdut.ya) - v(outn)
let vds_casc_p4 = v(xdut.yb) - v(outp)
let vds_load_1  = v(vdd) - v(xdut.ya)
let vds_load_2  = v(vdd) - v(xdut.yb)

* n boosters: tail, inputs, sinks, folded cascodes, mirror output
let vds_na_tail = v(vdd) - v(xdut.bnat)
let vds_na_in1  = v(xdut.bnat) - v(xdut.bnaf1)
let vds_na_in2  = v(xdut.bnat) - v(xdut.bnaf2)
let vds_na_snk1 = v(xdut.bnaf1)
let vds_na_snk2 = v(xdut.bnaf2)
let vds_na_cas1 = v(xdut.bnad) - v(xdut.bnaf1)
let vds_na_cas2 = v(xdut.gna) - v(xdut.bnaf2)
let vds_na_mir  = v(vdd) - v(xdut.gna)
let vds_nb_tail = v(vdd) - v(xdut.bnbt)
let vds_nb_in1  = v(xdut.bnbt) - v(xdut.bnbf1)
let vds_nb_in2  = v(xdut.bnbt) - v(xdut.bnbf2)
let vds_nb_snk1 = v(xdut.bnbf1)
let vds_nb_snk2 = v(xdut.bnbf2)
let vds_nb_cas1 = v(xdut.bnbd) - v(xdut.bnbf1)
let vds_nb_cas2 = v(xdut.gnb) - v(xdut.bnbf2)
let vds_nb_mir  = v(vdd) - v(xdut.gnb)

* p boosters: tail, inputs, sources, folded cascodes, mirror output
let vds_pa_tail = v(xdut.bpat)
let vds_pa_in1  = v(xdut.bpaf1) - v(xdut.bpat)
let vds_pa_in2  = v(xdut.bpaf2) - v(xdut.bpat)
let vds_pa_src1 = v(vdd) - v(xdut.bpaf1)
let vds_pa_src2 = v(vdd) - v(xdut.bpaf2)
let vds_pa_cas1 = v(xdut.bpaf1) - v(xdut.bpad)
let vds_pa_cas2 = v(xdut.bpaf2) - v(xdut.gpa)
let vds_pa_mir  = v(xdut.gpa)
let vds_pb_tail = v(xdut.bpbt)
let vds_pb_in1  = v(xdut.bpbf1) - v(xdut.bpbt)
let vds_pb_in2  = v(xdut.bpbf2) - v(xdut.bpbt)
let vds_pb_src1 = v(vdd) - v(xdut.bpbf1)
let vds_pb_src2 = v(vdd) - v(xdut.bpbf2)
let vds_pb_cas1 = v(xdut.bpbf1) - v(xdut.bpbd)
let vds_pb_cas2 = v(xdut.bpbf2) - v(xdut.gpb)
let vds_pb_mir  = v(xdut.gpb)

let vds_min = vds_tail
foreach vds vds_pair_a vds_pair_b vds_casc_n1 vds_casc_n2 vds_casc_p3 vds_casc_p4 vds_load_1 vds_load_2 vds_na_tail vds_na_in1 vds_na_in2 vds_na_snk1 vds_na_snk2 vds_na_cas1 vds_na_cas2 vds_na_mir vds_nb_tail vds_nb_in1 vds_nb_in2 vds_nb_snk1 vds_nb_snk2 vds_nb_cas1 vds_nb_cas2 vds_nb_mir vds_pa_tail vds_pa_in1 vds_pa_in2 vds_pa_src1 vds_pa_src2 vds_pa_cas1 vds_pa_cas2 vds_pa_mir vds_pb_tail vds_pb_in1 vds_pb_in2 vds_pb_src1 vds_pb_src2 vds_pb_cas1 vds_pb_cas2 vds_pb_mir
  if $vds < vds_min
    let vds_min = $vds
  end
end
let device_headroom = vds_min - margin
print vds_tail vds_pair_a vds_pair_b vds_casc_n1 vds_casc_n2 vds_casc_p3 vds_casc_p4 vds_load_1 vds_load_2
print vds_na_tail vds_na_in1 vds_na_in2 vds_na_snk1 vds_na_snk2 vds_na_cas1 vds_na_cas2 vds_na_mir
print vds_nb_tail vds_nb_in1 vds_nb_in2 vds_nb_snk1 vds_nb_snk2 vds_nb_cas1 vds_nb_cas2 vds_nb_mir
print vds_pa_tail vds_pa_in1 vds_pa_in2 vds_pa_src1 vds_pa_src2 vds_pa_cas1 vds_pa_cas2 vds_pa_mir
print vds_pb_tail vds_pb_in1 vds_pb_in2 vds_pb_src1 vds_pb_src2 vds_pb_cas1 vds_pb_cas2 vds_pb_mir
print vds_min device_headroom

* A wrong DC state ends the run with an error line, which voids every figure.
if device_headroom < 0
  echo "ERROR: a stacked device or booster source or sink is short of its margin"
end
if refn_level < refn_lo
  echo "ERROR: refn below its window"
end
if refn_level > refn_hi
  echo "ERROR: refn above its window"
end
if refp_level < refp_lo
  echo "ERROR: refp below its window"
end
if refp_level > refp_hi
  echo "ERROR: refp above its window"
end
if vcmi_v < vcmi_lo
  echo "ERROR: vcmi below its window"
end
if vcmi_v > vcmi_hi
  echo "ERROR: vcmi above its window"
end
if abs(out_cm_mv) > cm_max_mv
  echo "ERROR: output common mode off vcm by more than its limit"
end

* ------------------------------------------------------------------------
* Sampled kT/C
* ------------------------------------------------------------------------

ac lin 1 1e6 1e6
let cap_f = 1e-6 / (2 * pi * 1e6 * mag(v(cm)))
let cap_ff = 1e15 * cap_f
let kt_c_uv = 1e6 * sqrt(2 * 1.380649e-23 * op1.temp_k / (2 * cap_f))
print cap_ff kt_c_uv

* ------------------------------------------------------------------------
* Amplifier noise
* ------------------------------------------------------------------------

* The band runs from 1 Hz, nearly four decades under the 1/f corner of the
* input density (about 6 kHz), to 1 GHz, where the density has fallen by
* 57 dB or more past the closed loop's bandwidth of 1.0 to 1.8 MHz.
noise v(outp, outn) vinp dec 20 1 1e9
setplot noise1
let input_density_nv = 1e9 * onoise_spectrum / 2
wrdata noise_slow_density.txt input_density_nv
setplot noise2
let amp_noise_uv = 1e6 * onoise_total / 2
let kt_c_uv = ac1.kt_c_uv
let input_noise_uv = sqrt(kt_c_uv^2 + amp_noise_uv^2)
print amp_noise_uv input_noise_uv
.endc

.end
