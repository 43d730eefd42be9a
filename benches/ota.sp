* ota.sp  gain-boosted ota, DC gain and loop margins
* ==========================================================================
* ota.sp        gain, loop margins and operating point of the ota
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

* --------------------------------------------------------------------------
* Amplifier under test
* --------------------------------------------------------------------------

Xdut vdd vss gp gn outp outn cmc cmbias ibias ota

* --------------------------------------------------------------------------
* Amplify-phase network
* --------------------------------------------------------------------------

* The differential loop is broken at the ota gates: 1 GH passes DC, 1 F
* injects the AC, and Cdp, Cdn copy the gate capacitance onto the summing nodes.
Lbp    snp  gpd  1G
Lbn    snn  gnd_ 1G
Vofs   gp   gpd  dc 0
Vofn   gn   gnd_ dc 0
Cip    gp   acp  1
Cin    gn   acn  1
Vacp   acp  0    dc 0 ac 0.5
Vacn   acn  0    dc 0 ac -0.5
Cdp    snp  0    1f
Cdn    snn  0    1f

XCfp   outp snn  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XCfn   outn snp  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XCsp   snp  vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XCsn   snn  vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
Rsp    snp  vcmi 1e12
Rsn    snn  vcmi 1e12

* next-stage sampling copy
XLp1   outp vcm  sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLp2   outp vcm  sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn1   outn vcm  sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn2   outn vcm  sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1

* cmfb sense capacitors, C1 across C2 in phase 2
XC2p   outp cms  sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC2n   outn cms  sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC1p   outp cms  sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
XC1n   outn cms  sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1

* --------------------------------------------------------------------------
* CMFB operating point
* --------------------------------------------------------------------------

* The switched-capacitor CMFB has no DC path, so its converged relation is
* applied through 1 Tohm, which keeps the source out of every AC loop.
Ecm    cmx  0    vol='v(cmbias) + (v(outp) + v(outn))/2 - v(vcm)'
Rcm    cmx  cms  1e12

* The CM loop is broken at the cmc gate the same way, with Cdc copying its
* gate capacitance onto the sense node.
Lbc    cms  cmc  1G
Cic    cmc  acc  1
Vacc   acc  0    dc 0 ac 0
Cdc    cms  0    1f

* booster loop probes, zero AC until used
Iprn   0 xdut.refn  dc 0 ac 0
Iprp   0 xdut.refp  dc 0 ac 0

.control
set filetype=ascii
save all @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmc4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmna7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmna7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmnb7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnb7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmpa7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmpa7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmpb7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmpb7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmna9.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmpa9.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------

op
let out_cm_mv = 1000 * ((v(outp) + v(outn))/2 - v(vcm))
let cmc_v = v(cmc)
let cmbias_v = v(cmbias)
let tail_v = v(xdut.tail)
let refn_v = v(xdut.refn)
let refp_v = v(xdut.refp)
let casc_n1 = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let casc_n2 = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let casc_p3 = abs(@m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_p4 = abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_bna = @m.xdut.xmna7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmna7.msky130_fd_pr__nfet_01v8[vdsat]
let casc_bnb = @m.xdut.xmnb7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb7.msky130_fd_pr__nfet_01v8[vdsat]
let casc_bpa = abs(@m.xdut.xmpa7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpa7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_bpb = abs(@m.xdut.xmpb7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpb7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_min = casc_n1
let casc_all = casc_n2
foreach margin casc_p3 casc_p4 casc_bna casc_bnb casc_bpa casc_bpb
  let casc_all = $margin
  if casc_all < casc_min
    let casc_min = casc_all
  end
end
if casc_n2 < casc_min
  let casc_min = casc_n2
end

* booster outputs and the range each can drive
let gn_boost_v = v(xdut.gna)
let gn_boost_max = v(vdd) - abs(@m.xdut.xmna9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let gn_boost_min = v(xdut.bnaf2) + @m.xdut.xmna7.msky130_fd_pr__nfet_01v8[vdsat]
let gp_boost_v = v(xdut.gpa)
let gp_boost_min = @m.xdut.xmpa9.msky130_fd_pr__nfet_01v8[vdsat]
let gp_boost_max = v(xdut.bpaf2) - abs(@m.xdut.xmpa7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print out_cm_mv cmc_v cmbias_v tail_v refn_v refp_v
print casc_n1 casc_n2 casc_p3 casc_p4 casc_bna casc_bnb casc_bpa casc_bpb casc_min
print gn_boost_min gn_boost_v gn_boost_max gp_boost_min gp_boost_v gp_boost_max

let cin_gate = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cin_cmc = @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[cgg]
let cin_ff = 1e15 * cin_gate
print cin_ff
alter cdp = cin_gate
alter cdn = cin_gate
alter cdc = cin_cmc

* A wrong DC state ends the run with an error line, which voids every figure.
if abs(out_cm_mv) > 20
  echo "ERROR: output common mode off vcm by more than 20 mV"
end
if casc_min < 0
  echo "ERROR: a cascode is out of saturation"
end

* ------------------------------------------------------------------------
* DC gain over the swing
* ------------------------------------------------------------------------

dc vofs -0.6m 0.6m 4u
let vod = v(outp) - v(outn)
let gain = abs(deriv(vod))
let n = length(vod)
let k = 0
let gmin = 1e12
while k < n
  if abs(vod[k]) <= 0.5
    if gain[k] < gmin
      let gmin = gain[k]
    end
  end
  let k = k + 1
end
let vod_lo = vecmin(vod)
let vod_hi = vecmax(vod)
let dc_gain_db = 20 * log10(gmin)
if vod_lo > -0.5
  echo "ERROR: sweep does not reach the low end of the swing"
  let dc_gain_db = 0
end
if vod_hi < 0.5
  echo "ERROR: sweep does not reach the high end of the swing"
  let dc_gain_db = 0
end
print dc_gain_db vod_lo vod_hi

* ------------------------------------------------------------------------
* Differential loop
* ------------------------------------------------------------------------

ac dec 40 1e3 1e11
let tdiff = -(v(snp) - v(snn)) / (v(gp) - v(gn))
let tdiff_db = db(tdiff)
let tdiff_ph = 180 / pi * cph(tdiff)
meas ac loop_ugf_hz when tdiff_db = 0
meas ac tdiff_ph_ugf find tdiff_ph at = loop_ugf_hz
let phase_margin_deg = 180 + tdiff_ph_ugf
let aol = (v(outp) - v(outn)) / (v(gp) - v(gn))
let aol_db = db(aol)
meas ac gbw_hz when aol_db = 0
let gbw_mhz = gbw_hz / 1e6
let beta_gbw_mhz = loop_ugf_hz / 1e6
print phase_margin_deg gbw_mhz beta_gbw_mhz

* ------------------------------------------------------------------------
* Common-mode loop
* ------------------------------------------------------------------------

alter vacp acmag = 0
alter vacn acmag = 0
alter vacc acmag = 1
ac dec 40 1e3 1e11
let tcm = -v(cms) / v(cmc)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac cm_ugf_hz when tcm_db = 0
meas ac tcm_ph_ugf find tcm_ph at = cm_ugf_hz
let cm_phase_margin_deg = 180 + tcm_ph_ugf
print cm_phase_margin_deg

* ------------------------------------------------------------------------
* Booster loops
* ------------------------------------------------------------------------

* A small current into each booster reference gives the closed-loop
* transfer H from reference to regulated node, and the loop gain is H/(1-H).
alter vacc acmag = 0
alter iprn acmag = 1u
alter iprp acmag = 1u
ac dec 40 1e3 1e11
let hn = v(xdut.xa) / v(xdut.refn)
let tn = hn / (1 - hn)
let tn_db = db(tn)
let tn_ph = 180 / pi * cph(tn)
let hp = (v(vdd) - v(xdut.ya)) / (v(vdd) - v(xdut.refp))
let tp = hp / (1 - hp)
let tp_db = db(tp)
let tp_ph = 180 / pi * cph(tp)
meas ac boost_n_ugf_hz when tn_db = 0
meas ac tn_ph_ugf find tn_ph at = boost_n_ugf_hz
meas ac boost_p_ugf_hz when tp_db = 0
meas ac tp_ph_ugf find tp_ph at = boost_p_ugf_hz
let boost_n_pm = 180 + tn_ph_ugf
let boost_p_pm = 180 + tp_ph_ugf
let boost_n_ugf_mhz = boost_n_ugf_hz / 1e6
let boost_p_ugf_mhz = boost_p_ugf_hz / 1e6
let boost_phase_margin_deg = boost_n_pm
if boost_p_pm < boost_n_pm
  let boost_phase_margin_deg = boost_p_pm
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------

print boost_n_ugf_mhz boost_p_ugf_mhz boost_n_pm boost_p_pm boost_phase_margin_deg
.endc

.end
