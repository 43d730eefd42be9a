* ==========================================================================
* ota_fixture.sp        amplifier, broken loops and loads for both modes
* ==========================================================================

* KLU in place of the default Sparse solver halves the time of each DC sweep
* point, which the kit's hsa mode solves by gmin stepping, and moves no figure
* beyond numerical noise (design review, cost of the runs). The noise benches
* use their own fixture, since KLU breaks .noise.
.options klu

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------

Vdd    vdd      0        {vdd}
Vss    vss      0        0
Vcm    vcm      0        {vcm}
Vslow  slow     0        {vslow}
Vota   vdd      vdd_ota  0
Vbias  vdd      vdd_bias 0
Vib    ibias_b  ibias    0

xbias  vdd_bias vss ibias_b vcmi slow bias

* --------------------------------------------------------------------------
* Amplifier under test, amplify phase
* --------------------------------------------------------------------------

Xdut vdd_ota vss gp gn outp outn cmc cmbias ibias slow ota

* The differential loop is broken at the ota gates: 1 GH passes DC, 1 F
* injects the AC, and Cdp, Cdn copy the gate capacitance onto the summing nodes.
Lbp    snp  gpd   1G
Lbn    snn  gnd_  1G
Vofs   gp   gpd   dc 0
Vofn   gn   gnd_  dc 0
Cip    gp   acp   1
Cin    gn   acn   1
Vacp   acp  0     dc 0 ac 0.5
Vacn   acn  0     dc 0 ac -0.5
Cdp    snp  0     {cgate_in}
Cdn    snn  0     {cgate_in}

XCfp   outp snn   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCfn   outn snp   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCsp   snp  vcm   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCsn   snn  vcm   sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
Rsp    snp  vcmi  1e12
Rsn    snn  vcmi  1e12

* next-stage sampling copy
XLp1   outp vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLp2   outp vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn1   outn vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1
XLn2   outn vcm   sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1

* cmfb sense capacitors, C1 across C2
XC2p   outp cms   sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC2n   outn cms   sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC1p   outp cms   sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
XC1n   outn cms   sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1

* The switched-capacitor CMFB has no DC path, so its converged relation is
* applied through 1 Tohm, which keeps the source out of every AC loop.
Ecm    cmx  0     vol='v(cmbias) + (v(outp) + v(outn))/2 - v(vcm)'
Rcm    cmx  cms   1e12

* The CM loop is broken at the cmc gate the same way.
Lbc    cms  cmc   1G
Cic    cmc  acc   1
Vacc   acc  0     dc 0 ac 0
Cdc    cms  0     {cgate_cmc}

* Differential load for the transconductance run, negligible until altered
Cgm    outp outn  1e-18

* booster loop probes, zero AC until used
Iprn   0    xdut.refn  dc 0 ac 0
Iprp   0    xdut.refp  dc 0 ac 0

* --------------------------------------------------------------------------
* Second copy in the sampling phase, for the CM loop only
* --------------------------------------------------------------------------

* Cf and the next stage are away, C1 is being refreshed, the inputs sit at
* vcmi and the ph1 transmission gate shorts the outputs.
xbias1 vdd vss ibias1 vcmi1 slow bias
Xph1   vdd vss vcmi1 vcmi1 outp1 outn1 cmc1 cmbias1 ibias1 slow ota

XSn1   outp1 vdd outn1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSp1   outp1 vss outn1 vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2p1  outp1 cms1  sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
XC2n1  outn1 cms1  sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1

Ecm1   cmx1 0     vol='v(cmbias1) + (v(outp1) + v(outn1))/2 - v(vcm)'
Rcm1   cmx1 cms1  1e12
Lbc1   cms1 cmc1  1G
Cic1   cmc1 acc1  1
Vacc1  acc1 0     dc 0 ac 0
Cdc1   cms1 0     {cgate_cmc}
