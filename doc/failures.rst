===============
Design failures
===============

Each failure met while designing the stage is listed with its cause and fix.

Bias replica sat at 1.22 V
   The vcmi replica resistor was drawn from the nominal sheet resistance of
   res_high_po, but at 0.35 um width the unit measured about 50% higher. The
   resistor was shortened from 48 um to 24 um, which gives 0.948 V at tt.

Code register captured a stale decision
   Yosys folded the inferred latch's clear into gates on D and GATE, so when
   the clear lifted the latch could capture the comparator's old output. The
   register now instantiates sky130_fd_sc_hd__dlrtp_1 with its own RESET_B,
   and lpflow cells are excluded from mapping.

Delay cell failed its model check at ss
   sky130_fd_sc_hd__dlygate4sd3_1 holds an hvt PMOS of 0.42 um by 0.5 um whose
   BSIM4 parameter check fails at ss and -10 C, which aborts the transient.
   The phase delays use clkdlybuf4s50_1 and clkdlybuf4s25_1, which pass at
   every corner.

Stage transient ran for six minutes
   A print step of 20 ps also capped the internal time step at 20 ps over
   1.3 us. The print step is now 0.1 ns, and the timestep control still
   refines every clock edge.

Common-mode replica off by 10 to 16 mV
   The CMFB replica was built from devices of other finger counts than the
   tail, and in the kit models an nf=8 device carries 5 to 7% less current
   per finger than nf=1 at equal bias. The tail and replica are now made of
   identical two-finger units, the replica pair copies one input finger on
   each side, and one replica unit is trimmed. The output common mode sits
   within 0.7 mV of vcm at every corner.

Amplifier gain fell to 61 dB at ff
   At ff vcmi rises to 1.0 V and the booster reference offset (the bias
   current through R2) to 0.21 V, which pushed the NMOS cascodes into triode
   at the lowest output. Wider cascodes, a shorter R2 and a narrower input
   pair brought the gain back to 82 dB.

Booster loops at 50 to 59 degrees
   Mirrors of L = 2 um and current sources of L = 3 to 4 um put the mirror
   pole at 70 to 150 MHz and the fold node near 265 MHz. Shorter mirrors
   (L = 1 to 1.5 um) with high-overdrive current sources and more fold
   current gave 60 to 70 degrees.

Amplifier loads in triode
   With refp 0.2 V below vdd the loads sat at a Vds of 0.23 V against a Vdsat
   of 0.25 V. refp moved to 0.3 V below vdd and the loads were widened.

Amplifier run voided by a print
   A last print named a figure while the booster AC plot was current, so the
   vector was missing and signoff voided the run. Each figure is now printed
   in the plot that made it.
