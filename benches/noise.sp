* noise.sp  ota noise in the amplify phase
* ==========================================================================
* noise.sp        input-referred noise of the amplify phase
* ==========================================================================

.param vcm=0.9 vcmi=0.95

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------

Vdd    vdd  0  {vdd}
Vss    vss  0  0
Vcm    vcm  0  {vcm}
Vcmi   vcmi 0  {vcmi}
Ibias  vdd  ibias  10u

Xdut vdd vss snp snn outp outn cmc cmbias ibias ota

* --------------------------------------------------------------------------
* Amplify-phase network
* --------------------------------------------------------------------------

* The differential input drives the Cs bottom plates, so the closed-loop
* gain is Cs/Cf and .noise has an input to refer to.
Vinp   bp   vcm  dc 0 ac 0.5
Einn   bn   vcm  bp vcm -1

XCfp   outp snn  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XCfn   outn snp  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XCsp   snp  bp   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XCsn   snn  bn   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
Rsp    snp  vcmi 1e12
Rsn    snn  vcmi 1e12

* next-stage sampling copy
XLp1   outp vcm  sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLp2   outp vcm  sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn1   outn vcm  sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn2   outn vcm  sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1

* cmfb sense capacitors, C1 across C2 in phase 2
XC2p   outp cmc  sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC2n   outn cmc  sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC1p   outp cmc  sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
XC1n   outn cmc  sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1

* The switched-capacitor CMFB has no DC path, so its converged relation is
* applied through 1 Tohm, which keeps the source out of the AC solution.
Ecm    cmx  0    vol='v(cmbias) + (v(outp) + v(outn))/2 - v(vcm)'
Rcm    cmx  cmc  1e12

* --------------------------------------------------------------------------
* Capacitance and temperature probes
* --------------------------------------------------------------------------

* 1 uA at 1 MHz into one 11 um MIM capacitor gives this corner's Cs and Cf.
XCm    cm   0    sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
Rcm0   cm   0    1e12
Icm    0    cm   dc 0 ac 1u
Btemp  tk   0    v = temper + 273.15
Rtk    tk   0    1

.control
set filetype=ascii
save all @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmc4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------

op
let out_cm_mv = 1000 * ((v(outp) + v(outn))/2 - v(vcm))
let cmc_v = v(cmc)
let cmbias_v = v(cmbias)
let temp_k = v(tk)
let casc_n1 = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let casc_n2 = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let casc_p3 = abs(@m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_p4 = abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print out_cm_mv cmc_v cmbias_v temp_k casc_n1 casc_n2 casc_p3 casc_p4

* A wrong DC state ends the run with an error line, which voids every figure.
if abs(out_cm_mv) > 20
  echo "ERROR: output common mode off vcm by more than 20 mV"
end
foreach margin casc_n1 casc_n2 casc_p3 casc_p4
  if $margin < 0
    echo "ERROR: a cascode is out of saturation"
  end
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
setplot noise2
let amp_noise_uv = 1e6 * onoise_total / 2
let kt_c_uv = ac1.kt_c_uv
let input_noise_uv = sqrt(kt_c_uv^2 + amp_noise_uv^2)
print amp_noise_uv input_noise_uv
.endc

.end
