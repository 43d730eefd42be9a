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
