amplify-phase noise, slew and settling of the ota, for the model
* ==========================================================================
* model_amp.sp        noise, slew and settling of the amplify phase
* ==========================================================================

.param vcm = 0.9

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vss    vss   0     0
Vcm    vcm   0     {vcm}

xbias  vdd vss ibias vcmi vss bias

Xdut vdd vss snp snn outp outn cmc cmbias ibias vss ota

* --------------------------------------------------------------------------
* Amplify-phase network
* --------------------------------------------------------------------------

* The Cs bottom plates are driven through the 25 ohm of a reference source.
* A 0.25 V step gives a 0.5 V differential output step for the slew, read
* after the feedthrough of its edge, and a 5 mV step gives a 10 mV one for
* the settling time constant, read after the feedthrough too.
Vinp   bps   vcm   dc 0 ac 0.5 pwl(0 0 2n 0 2.1n 0.25 30n 0.25 30.1n 0 60n 0 60.1n 5m 90n 5m)
Einn   bns   vcm   bps vcm -1
Rbp    bps   bp    25
Rbn    bns   bn    25

XCfp   outp  snn   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCfn   outn  snp   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCsp   snp   bp    sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCsn   snn   bn    sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
Rsp    snp   vcmi  1e12
Rsn    snn   vcmi  1e12

* next-stage sampling copy
XLp1   outp  vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLp2   outp  vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn1   outn  vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn2   outn  vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1

* cmfb sense capacitors, C1 across C2
XC2p   outp  cmc   sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC2n   outn  cmc   sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC1p   outp  cmc   sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
XC1n   outn  cmc   sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1

* The switched-capacitor CMFB has no DC path, so its converged relation is
* applied through 1 Tohm, which keeps the source out of the AC solution.
Ecm    cmx   0     vol='v(cmbias) + (v(outp) + v(outn))/2 - v(vcm)'
Rcm    cmx   cmc   1e12

* --------------------------------------------------------------------------
* Capacitance and temperature probes
* --------------------------------------------------------------------------

* 1 uA at 1 MHz into one 12 um MIM capacitor gives this corner's Cs and Cf.
XCm    cm    0     sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
Rcm0   cm    0     1e12
Icm    0     cm    dc 0 ac 1u
Btemp  tk    0     v = temper + 273.15
Rtk    tk    0     1

.control
save all

* ------------------------------------------------------------------------
* Operating point and sampled kT/C
* ------------------------------------------------------------------------

op
let out_cm_mv = 1000 * ((v(outp) + v(outn))/2 - v(vcm))
let temp_k = v(tk)
print out_cm_mv temp_k

ac lin 1 1e6 1e6
let cap_f = 1e-6 / (2 * pi * 1e6 * mag(v(cm)))
let cap_ff = 1e15 * cap_f
let kt_c_uv = 1e6 * sqrt(2 * 1.380649e-23 * op1.temp_k / (2 * cap_f))
print cap_ff kt_c_uv

* ------------------------------------------------------------------------
* Amplifier noise, referred to the input as the noise bench does
* ------------------------------------------------------------------------

noise v(outp, outn) vinp dec 20 1e3 1e10
setplot noise2
let amp_noise_uv = 1e6 * onoise_total / 2
let kt_c_uv = ac1.kt_c_uv
let input_noise_uv = sqrt(kt_c_uv^2 + amp_noise_uv^2)
print amp_noise_uv input_noise_uv

* ------------------------------------------------------------------------
* Slew and settling
* ------------------------------------------------------------------------

tran 10p 90n
let vod = v(outp) - v(outn)
let rate = abs(deriv(vod))
meas tran slew_v_per_s max rate from=2.5n to=12n
meas tran v_start find vod at=59.9n
meas tran v_early find vod at=63n
meas tran v_late find vod at=68n
meas tran v_final find vod at=89.9n
let slew_v_per_ns = slew_v_per_s * 1e-9
let err_early = abs(v_early - v_final)
let err_late = abs(v_late - v_final)
let step_mv = 1000 * abs(v_final - v_start)
let tau_ns = 5 / ln(err_early / err_late)
let beta_gbw_mhz = 1e3 / (2 * pi * tau_ns)
print slew_v_per_ns step_mv tau_ns beta_gbw_mhz
.endc

.end
