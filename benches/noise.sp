amplify-phase noise of the ota
* ==========================================================================
* noise.sp        input-referred noise of the amplify phase
* ==========================================================================

.include ../build/xschem/bias.spice

* --------------------------------------------------------------------------
* Parameters
* --------------------------------------------------------------------------

.param vcm   = 0.9
.param vslow = 0

* Headroom margins: vdsat of the device in the ss schematic run plus 50 mV.
* ss has the least headroom, and tt and ff keep over 50 mV above their own
* vdsat with these values.
.param m_tail    = 0.21
.param m_pair    = 0.115
.param m_casc_n  = 0.12
.param m_casc_p  = 0.21
.param m_load    = 0.20
.param m_bn_sink = 0.42
.param m_bn_top  = 0.36
.param m_bn_bot  = 0.17
.param m_bp_src  = 0.27
.param m_bp_top  = 0.18
.param m_bp_bot  = 0.23
.csparam m_tail = {m_tail} m_pair = {m_pair} m_casc_n = {m_casc_n} m_casc_p = {m_casc_p}
.csparam m_load = {m_load} m_bn_sink = {m_bn_sink} m_bn_top = {m_bn_top} m_bn_bot = {m_bn_bot}
.csparam m_bp_src = {m_bp_src} m_bp_top = {m_bp_top} m_bp_bot = {m_bp_bot}

.include noise_fixture.sp

.control
set filetype=ascii
save all

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------

op
let out_cm_mv = 1000 * ((v(outp) + v(outn))/2 - v(vcm))
let cmc_v = v(cmc)
let cmbias_v = v(cmbias)
let vcmi_v = v(vcmi)
let tail_v = v(xdut.tail)
let refn_v = v(xdut.refn)
let refp_v = v(xdut.refp)
let temp_k = v(tk)

* headroom of every stacked device, less its margin
let hr_tail    = v(xdut.tail) - m_tail
let hr_pair_a  = v(xdut.xa) - v(xdut.tail) - m_pair
let hr_pair_b  = v(xdut.xb) - v(xdut.tail) - m_pair
let hr_casc_n1 = v(outn) - v(xdut.xa) - m_casc_n
let hr_casc_n2 = v(outp) - v(xdut.xb) - m_casc_n
let hr_casc_p3 = v(xdut.ya) - v(outn) - m_casc_p
let hr_casc_p4 = v(xdut.yb) - v(outp) - m_casc_p
let hr_load_1  = v(vdd) - v(xdut.ya) - m_load
let hr_load_2  = v(vdd) - v(xdut.yb) - m_load
let hr_bna_snk = v(xdut.bnaf2) - m_bn_sink
let hr_bnb_snk = v(xdut.bnbf2) - m_bn_sink
let hr_bpa_src = v(vdd) - v(xdut.bpaf2) - m_bp_src
let hr_bpb_src = v(vdd) - v(xdut.bpbf2) - m_bp_src

* booster outputs and the range each can drive
let gna_v   = v(xdut.gna)
let gnb_v   = v(xdut.gnb)
let gn_min  = v(xdut.bnaf2) + m_bn_bot
let gn_max  = v(vdd) - m_bn_top
let gpa_v   = v(xdut.gpa)
let gpb_v   = v(xdut.gpb)
let gp_min  = m_bp_bot
let gp_max  = v(xdut.bpaf2) - m_bp_top
let hr_gna_lo = gna_v - gn_min
let hr_gna_hi = gn_max - gna_v
let hr_gnb_lo = gnb_v - v(xdut.bnbf2) - m_bn_bot
let hr_gnb_hi = gn_max - gnb_v
let hr_gpa_lo = gpa_v - gp_min
let hr_gpa_hi = gp_max - gpa_v
let hr_gpb_lo = gpb_v - gp_min
let hr_gpb_hi = v(xdut.bpbf2) - m_bp_top - gpb_v

print out_cm_mv cmc_v cmbias_v vcmi_v tail_v refn_v refp_v temp_k
print gn_min gna_v gn_max gp_min gpa_v gp_max
print hr_tail hr_pair_a hr_casc_n1 hr_casc_p3 hr_load_1 hr_bna_snk hr_bpa_src
print hr_gna_lo hr_gna_hi hr_gpa_lo hr_gpa_hi

* A wrong DC state ends the run with an error line, which voids every figure.
if abs(out_cm_mv) > 5
  echo "ERROR: output common mode off vcm by more than 5 mV"
end
let hr_min = hr_tail
foreach margin hr_pair_a hr_pair_b hr_casc_n1 hr_casc_n2 hr_casc_p3 hr_casc_p4 hr_load_1 hr_load_2 hr_bna_snk hr_bnb_snk hr_bpa_src hr_bpb_src hr_gna_lo hr_gna_hi hr_gnb_lo hr_gnb_hi hr_gpa_lo hr_gpa_hi hr_gpb_lo hr_gpb_hi
  if $margin < hr_min
    let hr_min = $margin
  end
end
print hr_min
if hr_min < 0
  echo "ERROR: a stacked device or booster output is short of its margin"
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

noise v(outp, outn) vinp dec 20 1e3 1e10
setplot noise1
let input_density_nv = 1e9 * onoise_spectrum / 2
wrdata noise_density.txt input_density_nv
setplot noise2
let amp_noise_uv = 1e6 * onoise_total / 2
let kt_c_uv = ac1.kt_c_uv
let input_noise_uv = sqrt(kt_c_uv^2 + amp_noise_uv^2)
print amp_noise_uv input_noise_uv
.endc

.end
