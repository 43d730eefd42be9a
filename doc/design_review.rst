=============
Design review
=============

The plan was reviewed before design by readers who had no part in it. The table lists each finding, its fix and the run that covers it, with the result of that run so far.

=========================================== ======== ============================================== ======================================================
Failing case                                Severity Fix                                            Run and result
=========================================== ======== ============================================== ======================================================
R1 CMFB control node has no DC path         major    cmc tied through 1 Tohm to the converged       ota and noise benches print the output common mode,
                                                     relation of the switched-capacitor CMFB        cmc and every cascode's Vds - Vdsat; tt and ss run,
                                                                                                    ff voided by a booster range fault
R2 CMFB starts unsettled                    major    rst_n resets C1 and C2; benches hold rst_n     stage bench prints the output common mode each
                                                     low two periods and count from reset           conversion: 173 mV off at the first one at tt, listed
R3 ladder current drops the DAC reference   major    ladder on its own pins vrefp_lad, vrefn_lad    stage bench prints the vrefp source current (0.3 uA
                                                                                                    at tt); the code-step figure is not computed yet
R4 model leaves out 0.08% of the budget     major    model takes gain, injection and reference      not run yet: the model is not built
                                                     from block runs
R5 comparator-to-DAC path misses window     major    ph1 falls at 22 ns, code register with a       logic transistor check at tt, ss and ff (lead 0.45 ns
                                                     deadline, break-before-make decoder            or more, gap 3 ns); threshold-edge stage runs not built
R6 phase margin worst at ff                 major    budget at ff and ss with res and cap low       ota bench at every corner: tt 83 deg, ss 84 deg, ff
                                                                                                    voided; crossings not run yet
R7 noise worst at ff with cap low           major    amplifier budget 110 uV at ff, cap low, 85 C   noise bench prints kT/C and the amplifier part: ff
                                                                                                    151 and 299 uV, unmet
CPU estimate 85 against 78 minutes          minor    bench table recounted                          not measured yet
PMOS booster output range at ss, -10 C      minor    ota bench prints each booster output           tt and ss inside range; ff out of range, listed
30-sample 3 sigma depends on the seed       minor    fixed seeds                                    signoff draws fixed seeds
=========================================== ======== ============================================== ======================================================
