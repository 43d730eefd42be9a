* ==========================================================================
* noise_fixture.sp        amplify-phase circuit for both noise decks
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vss    vss   0     0
Vcm    vcm   0     {vcm}
Vslow  slow  0     {vslow}

xbias  vdd vss ibias vcmi slow bias

Xdut vdd vss snp snn outp outn cmc cmbias ibias slow ota

* --------------------------------------------------------------------------
* Amplify-phase network
* --------------------------------------------------------------------------

* The differential input drives the Cs bottom plates, so the closed-loop
* gain is Cs/Cf and .noise has an input to refer to.
Vinp   bp    vcm   dc 0 ac 0.5
Einn   bn    vcm   bp vcm -1

XCfp   outp  snn   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCfn   outn  snp   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCsp   snp   bp    sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCsn   snn   bn    sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1

* The 1 Tohm bench resistors are kept silent. Their noise power on the
* summing nodes rises as 1/f^2 toward DC and would add about 50 uV to a band
* that starts at 1 Hz, yet it stands for no device of the stage, whose
* switch noise is the sampled kT/C.
Rsp    snp   vcmi  1e12 noisy=0
Rsn    snn   vcmi  1e12 noisy=0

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
Rcm    cmx   cmc   1e12 noisy=0

* --------------------------------------------------------------------------
* Capacitance and temperature probes
* --------------------------------------------------------------------------

* 1 uA at 1 MHz into one 12 um MIM capacitor gives this corner's Cs and Cf.
XCm    cm    0     sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
Rcm0   cm    0     1e12
Icm    0     cm    dc 0 ac 1u
Btemp  tk    0     v = temper + 273.15
Rtk    tk    0     1
