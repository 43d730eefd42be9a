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

vcmi crept up for 250 ns after reset
   The replica diode and its res_high_po resistor drove the 2 pF vcmi
   capacitor directly, so vcmi was 0.79 V at the first counted conversion at
   ss and the amplifier tail left saturation. vcmi now comes from a
   five-transistor unity-gain buffer whose 1 pF decoupling capacitor is the
   dominant pole. It has settled by 100 ns at every corner.

PMOS halves on the top-plate phase
   ph1e_b rises about 0.1 ns before ph1e falls, because one comes from an
   inverter and the other from a buffer, so PMOS halves on the top-plate
   switches opened first and kicked the bottom plates. The gain error was
   +0.31% at tt. The top-plate and equalising switches are NMOS only.

CMFB output reset too weak
   With reset switches of 0.42 um the amplifier held the outputs at 0.776 V
   during reset at ss, so C2 was charged wrong and the first conversion was
   115 mV off. A transmission gate of 8 um and 16 um holds them at 0.895 V.

Standard NMOS switches at 0.8 V and -10 C
   The control-node reset and the C1 switches barely conducted at cmbias
   (about 0.8 V) at ss, so C1 ended phase 1 about 10 mV short. Every CMFB
   switch at that level is lvt.

Next-stage copy sampled early
   The copy's gates were driven by the bench's ph2, so they opened 0.33 ns
   before this stage's ph2 switches. It held -409.3 mV while the outputs read
   -400.2 mV at 48.8 ns. The copy now has its own logic on swapped phases,
   and this stage's ph2 falls through two delay cells.

One delay cell opened the switches in the wrong order
   One clkdlybuf4s50 on the falling edge of ph2 gave a 0.44 ns lead at tt,
   but this stage's ph2 then opened 0.1 ns before the copy's bottom plates,
   while the outputs were free to move. A second delay cell fixed the order.

Held voltage was not the held charge
   Read after the copy's bottom plates let go, the voltage across its
   capacitors carried part of the bottom-plate kick through the top node's
   stray capacitance, and the PMOS halves of its top-plate switch opened
   first. The gain read 0.6% high with the outputs exactly right. The copy's
   top-plate switch is NMOS only, and the residue is read between the
   opening of its top plates and the first move of its bottom-plate gates.

Next-stage copy slow at ss
   A 4 um NMOS top-plate switch in the copy settled with a time constant near
   5 ns at ss, and its top plates were 4.6 mV apart at the end of phase 2.
   The copy's switches were doubled.

Input trunk beside an output trunk
   In the first drawn core the inp and outp trunks ran side by side over the
   whole height, with 1.8 fF between them. That capacitance is positive
   feedback and raised the interstage gain by 0.7% at tt. The output trunks
   now run in the outermost columns, and the coupling is 0.01 fF.

Booster loop at 44 degrees on the extracted core
   Wiring capacitance at the PMOS boosters' internal nodes took their margin
   from 60 to 44 degrees at ff. Their compensation capacitors grew from 8 um
   to 10 um, which gives 51 degrees at ff.

Drawn core saved under a path
   ``save build/layout/ota`` named the cell after the whole path, so the GDS
   had no cell ota. The script writes the GDS first and saves from inside the
   build folder.

Missing via cut
   A via box rounded edge by edge came out 0.255 um tall and Magic drew no
   cut, which left R2 open in LVS. Via centres are now snapped before the
   half sizes are added.

Stray cell read back
   A debug save left an ota.mag in the project root, and ``load ota`` read it
   back, so every device was placed twice (about 14,000 DRC errors). The
   script now creates the cell by name before loading and saves only under
   build/layout.

Equalising switch cost gain accuracy
   A 16 um switch between the summing nodes, opened with the top-plate
   switches, gave a mean gain error of -0.127% at tt and a spread of 0.023%
   (one sigma, device mismatch alone, 8 seeds), because its channel charge
   splits between the two summing nodes by the impedance behind each bottom
   plate, which the signal sets. Without it the mean is -0.087% and the
   device spread 0.010% (5 seeds). Top-plate switches of 8 um in its place
   settled too slowly at ss (overdrive about 0.15 V at vcmi with body
   effect): code_step rose to 0.037% of span and residue_error to 0.153%.
   The equaliser is gone and the top-plate switches stay at 16 um: at ss the
   summing nodes are within 6 uV of each other 2 ns before the top-plate
   edge. Hand runs of the gain and stage decks at tt, ss and ff.

Replica trim that moved the amplifier's own operating point
   To centre the output common mode over the crossings, the replica unit on
   ibias that sets cmbias (MB16B, 0.9 of a tail unit) was raised to 0.935.
   The stage's gain runs then gave -9.7 to +9.2 mV over the five crossings,
   but the ota and noise benches, which hold the control node at cmbias with
   no switched capacitors, put the outputs 5.5 mV (ff, 1.71 V, 85 C) and
   8.1 mV (ss, 1.71 V, -10 C, passives low) above vcm, past their 5 mV check,
   and those runs were void. The trim only traded the switched-capacitor
   offset against a replica error, so it was not kept. See
   doc/open_rows.rst, section 4.

Register window opened again at the end of phase 2
   The code register's window was comp_clk and not the bench ph2. comp_clk
   stays high until ph1e rises, about 2.5 ns after the bench ph2 falls,
   and the comparators hold done until then, so the window opened again at
   the fall of the bench ph2 and loaded any decision made after the
   deadline. d1 and d0 then moved 0.84 ns after the capture edge and the
   DAC select changed about 24 ns into phase 2, while ph2 still held the
   DAC switches. The Icarus bench found it in 86 of 451 periods. A third
   dlrtp_1 latch (closed_latch) is now set by the bench ph2 and cleared
   with the register, and it keeps the window shut until the clear.

Bootstrap bottom plate pulled below ground
   In the first cut of the bootstrapped top-plate switch (branch
   bootstrap), the capacitor's bottom plate floats for a moment when the
   switch turns on: its clear transistor is already off and the transistor
   to vcm is not yet on, while the boosted plate shares its charge with the
   gate node and falls by about 0.45 V. The bottom plate and the gate of
   the pass pfet then went to -0.45 V at ss, and the devices that drive
   that gate saw 2.15 V against 1.98 V. The gate node was also about 40 fF,
   half the bootstrap capacitor, so the gate reached only vcm + 0.85 vdd.
   A transistor that holds the bottom plate at vss for two inverter delays
   after turn-on was tried, with a first inverter of 1 um channel length
   for the delay. Its output overshot vdd by 0.6 V through the gate
   capacitance of the long channel, a worse stress (2.33 V). The turn-off
   edge pulls the bottom plate to -0.13 V as well, because ph1e_b rises
   about 0.12 ns before ph1e falls and the gate is discharged while the
   pass pfet still joins it to the boosted plate. Neither edge is fixed
   yet, so the cell is not in the stage. Hand runs of the switch's own
   bench at ss.

Faster vcmi buffer gave more memory
   At ss the top plates kick vcmi by about 50 mV at the start of phase 1,
   and the 1 pF buffer brings it back with about 10 ns. The top plates
   draw current through the input switches while vcmi moves, and those
   switches differ in resistance with the input level, so the sample
   keeps an error that follows the previous conversion. A pair of 32 um,
   eight tail units and loads of 8 um (35 MHz against 16 MHz) brought vcmi
   within 0.5 mV of its end value by the sample, but the sampled error grew
   from 0.36 to 0.67 mV of residue per volt of the previous residue. The
   steeper recovery draws more current. A 3.9 pF capacitor on the old
   buffer halves the kick and cut it to 0.14 mV/V.

Larger vcmi capacitor held back
   The 3.9 pF capacitor cut the stage's own memory at ss from 0.59 to
   0.27 mV/V with ideal top-plate switches on the next-stage copy, and the
   model agreement from 0.028 to 0.017% of span. With the copy's NMOS
   top-plate switches, whose memory is larger, the agreement went from
   0.0456 to 0.0474% at ss and the model's residue error from 0.040 to
   0.043% at tt. vcmi keeps 1 pF until the bootstrapped top-plate switch is
   in, and then the capacitor is tried again. It was: with the
   bootstrapped switch, 5.4 pF went in against the output common mode at
   ss (below, "Output common mode off at ss with larger Cs and Cf"), and
   the model agreement at ss is 0.032% in the whole run on commit
   9d95984.

Pass pfet overstressed by phase-edge coupling at ff
   In the second cut of top_switch the pass pfet's pull-up and pull-down
   sat on the fast copy of ph1e. At turn-on its gate node overshot to
   1.95 V on that edge while the switch gate dipped to -0.09 V through the
   gate discharge transistor's overlap as ph1e_b fell, 2.04 V across the
   device at ff against 1.98 V. Moving the pull-up and pull-down to the
   late copy of ph1e_b, and cutting the discharge transistor from 2 um to
   0.5 um, brought the worst device to 1.934 V at ff and 1.939 V at the
   fast_cold crossing. The cell's own bench at ff.

Bootstrapped switch did not cut the copy's kick
   With the bootstrapped top-plate switch in the copy, the gain bench at
   tt still lost 0.071% of gain at the copy's sampling edge, as much as
   with the plain 8 um switch. The switch's channel charge was no longer
   the cause; its split was: the charge that reaches the output passes the
   copy's bottom-plate switch, whose resistance rose from 247 ohm at
   0.80 V to 467 ohm at 0.95 V, so the two sides took different shares.
   Bottom-plate switches of nfet lvt 4 um and pfet lvt 32 x 0.35 um, flat
   within 10% over the swing, brought the kick to +0.004%. Hand runs of
   the gain deck at tt and a DC sweep of the switches.

Time constant read off the middle of its window
   benches/top_switch.tcl read a plate's time constant as the offset at one
   sample over the slope across about 0.2 ns around it. On ngspice's
   uneven steps the window's middle was up to 0.01 ns away from that
   sample, which moved a 0.4 ns figure by up to 2.5%. Its new short tests
   (a known exponential in tests/switch_tests.tcl) found it; the offset is
   now interpolated at the window's middle.

More amplifier current ran out of headroom
   Raising the amplifier's reference current from the bias cell by 1.2 and
   1.3 times cut this stage's own gain error at tt from -0.029% to -0.014%
   and -0.010%, but at ss a stacked device of the amplifier fell short of
   its margin and at ff the dc gain fell to 74.5 and 70.0 dB. The current
   stays at 10 uA until the amplifier is redrawn. The ota bench at tt, ss
   and ff.

Output common mode off at ss with larger Cs and Cf
   Cs and Cf of 12 x 12 um raised the output common-mode error at ss from
   10.4 to 15.6 mV in the gain deck, and to 15.7 mV in the stage bench,
   against 10 mV. The error was largest at the first conversion and fell
   over about fifteen: the top plates draw charge from vcmi at the start of
   each phase 1, in proportion to their capacitance, and the 1 pF
   decoupling let vcmi, and with it the amplifier's input common mode in
   phase 2, sit off its value for many periods. A 5.4 pF decoupling
   capacitor brought it to 7.4 mV. Hand runs of the gain deck at ss.

Output common mode off at ff with flat input switches
   The flat bottom-plate switches of nfet lvt 4 um and pfet lvt 32 x
   0.35 um, put in the array's input switches as well as in the copy, took
   the output common-mode error at ff from about 7 to 12.2 mV in the whole
   run's stage bench. It grew over fifteen conversions and settled there,
   the pace of the switched-capacitor common-mode loop. Each set of
   switches took about 3 mV; the capacitor sizes, the top-plate switch
   width and vcmi's decoupling did not move it, and neither did half-size
   dummy pfets. The array went back to nfet lvt 8 um and pfet 16 um input
   switches. Hand runs of the stage deck at ff.

Slow bias read a wrong final current
   With slow high, the reference current read 36 nA at tt at 150 us
   against about 65 nA. Trapezoidal integration made the 65 nA diode current
   ring between 20 and 110 nA from one step to the next. The slow bias deck
   integrates with gear and averages each final value over 150 to 160 us.
   Hand runs of benches/bias_slow.sp at tt.

Slow start-up sink too weak from regular devices
   A start-up sink of regular nfets, 1000 um wide at L = 1 um, gave a sink
   over pull-up ratio of only 11.1 at fast_cold and fast_passives_high, and
   its 4 pF of gate on nb slowed the slow reference to a time constant of
   about 8 us, so a change of mode took 29 us at slow_hot. The sink is now
   four lvt devices of 40 um at L = 1 um whose gates are switched onto nb
   only in the slow mode: ratio 16 to 49 and a mode change of 15.4 us at
   most. Shorter channels were tried and rejected, because at L = 0.5 and
   0.25 um the devices carried only 0.59 and 0.20 of their W/L share; the
   bench measures the sink instead of estimating it. The bias_slow bench at
   the corners and crossings.

Slow sink's probe sweep out of range
   The sink probe swept 0 to 40 uA and missed fast_cold, where the sink
   carries 47 uA. The sweep now runs to 100 uA, and a sink out of range
   voids the run. The bias_slow bench at fast_cold.

Separate slow replica feed cost 3.1 uW
   A second mirror of twice the reference current fed the slow vcmi
   replica, for about 3.1 uW in the bias cell at tt. One replica node with
   switched fast and slow branches, fed by M6 alone, gives 2.90 uW.

Slow tail allowance too small
   With 800 um of res_high_po in the slow replica the tail allowance was
   97 mV and the vcmi buffer's tail sat at 47 mV. The replica resistor is
   now two units of 1540 um, 4.3 times the core resistor, for about 0.2 V
   of tail allowance at tt that follows temperature and cancels the
   resistor corner. The bias_slow bench.

AC sweep of the slow vcmi bench stopped short
   ngspice read "100M" as 100 milli, so the slow vcmi loop sweep ended far
   below its unity-gain frequency. It is written 100Meg.

Mode switches moved the fast bias
   The switches added in series with the core resistor and the replica
   moved the fast ib_ota by -0.6% and vcmi by +3 mV. R1 was trimmed from
   21 to 20.93 um and RV from 24 to 23.85 um, which brings the fast figures
   within 0.1% and 1 mV of their values before the slow mode.

Pair and tail out of margin at ss before the redraw
   With the bias cell's slow-mode switches in place, the amplifier as it
   was voided the ota bench at ss: the tail sat 0.2 mV short of its margin.
   The input pair was widened from 40 to 72 um, which raised the tail, and
   it now keeps 7 mV at ss. The ota bench at ss, schematic.

Gain fell at ff with half as much current again
   The first step to 1.5 times the core current gave a dc gain of 73.9 dB
   at ff and 73.8 dB at fast_hot_low. A device listing at +0.5 V of
   differential output showed MC4 in triode (vdsat 0.45 V against 0.17 V of
   Vds). The PMOS cascodes went to 100 um at L = 0.35 um, which gave
   81.7 dB at ff and 78.5 dB at fast_hot_low. The ota bench at ff and the
   crossing, schematic.

Boosters slower than the loop at ff
   With the faster core the NMOS boosters' unity-gain frequency was only
   1.29 times beta x GBW at ff. Wider booster input pairs and smaller
   compensation capacitors (C1 and C2 from 6 x 6 to 4.5 x 4.5 um, C3 and
   C4 from 10 x 10 to 7.5 x 7.5 um) brought it to 1.51. Widening the NMOS
   boosters' folded cascodes MNA6/7 and MNB6/7 to 20 um later, for their
   slow-mode margin, took it back to 1.47, and C1 and C2 went to 4 x 4 um
   for 1.55. The ota bench at ff, schematic.

Wider loads without their bias moved the output common mode
   The loads ML1 and ML2 were widened to 360 um without scaling MB10, the
   device that sets vpb, and the output common mode moved 32 mV off vcm.
   The loads went back to 240 um. The ota bench at tt, schematic.

Bench resistors added noise to the slow estimate
   The 1 Tohm resistors that hold the summing nodes and the CMFB's
   converged relation in the noise decks added about 54 uV to a .noise band
   that starts at 1 Hz, as the slow deck's must to reach below the 1/f
   corner. They stand for no device of the stage, so they are marked
   noisy=0 in the shared noise fixture. In the fast deck, whose band starts
   at 1 kHz, they had added about 1.4 uV; the fast figure at tt moved from
   164.416 to 164.407 uV. Hand runs of both noise decks at tt.

Fast margins voided the slow noise runs
   The first slow noise deck kept the fast deck's strong-inversion margins
   (0.20 and 0.42 V), and every run voided with the loads 0.08 V and the
   booster sinks 0.26 V short. The slow deck takes the slow amplifier
   bench's margin of 0.1 V and its level windows.

Layout: metal1 pads too close on the slow-mode switches
   The first drawing of the slow-mode row gave metal1 spacing errors
   (m1.2 in KLayout, met1.2 in Magic): the 0.32 um metal1 pads on the drops
   of the L = 0.15 um devices were only 0.12 um apart. Diffusion drops use a
   0.26 um pad. signoff/ota.toml, DRC.

Layout: tail units of the wrong finger width
   The first redrawn tail used single 5.85 um fingers, but the schematic's
   tail and replica units are two fingers of 2.925 um. The narrow-width
   shift moved the tail current against its replica, and the extracted
   output common mode sat 17.9 mV off vcm at tt, so the ota bench voided
   and the phase-margin row gave no value. The tail is drawn in 2.925 um
   units: -0.93 mV. signoff/ota.toml.

Layout: booster margin lost to wiring
   With each booster spread over four or five rows, the extracted PMOS
   booster's phase margin was 39.2 deg at ss and 35.8 deg at ff, against
   56.8 and 50.5 deg in the schematic. The booster's inner nets ran on
   long trunks with 63 to 67 fF of wiring, found by dropping the parasitics
   of chosen nets in a trimmed copy of the bench. Compact booster blocks,
   the mirror beside its cascodes, units hung from the top of their row and
   two-finger units brought it to 52.7 deg at ss and 48.0 deg at ff.
   signoff/ota.toml and the ota bench on the extraction.

Layout: MIM spacing once units hung from the row top
   The capacitors came too close to the channel's metal3 (capm.2b and
   capm.11) once units hung from the top of their row. They hang 1.0 um
   lower. signoff/ota.toml, DRC.

Output common mode after reset off by 11 to 13 mV on the extraction
   The redrawn amplifier's extraction moved the gain deck's output
   common mode after reset to -10.8, -13.1 and -11.8 mV at tt, ss and ff,
   against 10 mV, while the ota bench, which holds the control node at the
   switched-capacitor CMFB's ideal relation, showed the replica within
   1.1 mV. The schematic had given -6.2, -7.6 and -7.4 mV. The replica unit
   MB16B was trimmed from 5.37 to 5.57 um (0.1 um moves the stage's output
   common mode by about 3.7 mV and the ota bench's by about 1.6 mV), which
   puts the gain deck at 4.4, 5.9 and 4.8 mV and the ota bench at 2.6,
   3.1 and 3.1 mV. The gain and ota benches at tt, ss and ff on the
   extraction.

Slow-mode fault voided its bench instead of failing its row
   The planted slow-mode fault (refp left on its fast resistor path) cut
   the slow amplifier's gain to 47 dB, so the ota_slow bench's DC sweep
   never reached the swing and its ERROR line voided the run before
   slow_headroom, which was already -0.096 V in the same log, was judged
   (whole run of commit da24f18). The levels, margins, slow_headroom and
   slow_core_power moved to the ota_slow_levels bench, one operating point
   with no sweep, which gives -0.0956, -0.0961 and -0.0996 V on a patched
   copy at tt, ss and ff.

Amplifier DC sweeps gmin-stepped at every point
   A hand run of the ota_slow deck took 6 minutes 45 seconds at tt under
   signoff's start-up file and 21 seconds without it. With the kit's hsa
   mode ngspice failed to converge each DC sweep point from the one before
   and fell back to gmin stepping 167 times in 161 points. The sweeps were
   cut to the part of their grid that crosses the swing, and the ota
   fixture solves with KLU, which halves each gmin-stepped point (design
   review, section 8).

Slow NMOS booster margin at ff on the extraction
   The slow mode's NMOS booster loop kept 44.92 deg at ff on the
   extraction, against 45 deg, because the drawn wiring on gna and gnb
   adds to the booster's poles while its current falls about thirty
   times. C5 and C6 (44 fF) are switched onto gna and gnb by MSC1 and
   MSC2 in the slow mode only: 59.1, 57.8 and 52.6 deg at tt, ss and ff
   extracted. Their off switches and tracks cost the fast mode's boosters
   3% of booster_speed (doc/open_rows.rst, section 6).

DC gain read between points outside the swing
   The ota bench swept its input in 10 uV steps. At 95 dB one step moves
   the output by about 0.5 V, so the slope at the last point inside the
   swing was taken across points beyond it, and the minimum over the swing
   was overstated: 81.26 dB at ff on the bench against 79.27 dB in a hand
   run of the same deck in 1 uV steps, and 78.19 against 77.66 dB at the
   fast_hot_low crossing. The sweep runs in 1 uV steps over +-60 uV.

NMOS boosters out of gain at 1.71 V
   At ff, 1.71 V, 85 C the NMOS boosters' mirror output (MNA9, MNB9) kept
   only 138 mV above its saturation voltage, the boosters' gain fell to
   39 dB, and the NMOS cascode on the low output sat at the edge of
   saturation, so the DC gain fell to 78 dB at the ends of the swing.
   Raising refp or vcpb for the PMOS side drove the PMOS booster's output
   into its ceiling or MPA5 into triode and lost gain. The mirrors went
   from 6 to 12 um and MC1, MC2 from 64 to 80 um, and C1, C2 were removed,
   so the larger cascode gates alone set the boosters' speed (hand runs
   and ota bench at the crossing and at tt, ss and ff, extracted).

Equal CMFB capacitors slowed the stage at ss
   C1 made equal to C2 (6.9 x 6.9 um) brought every crossing's output
   common mode within 10 mV, but this stage's own gain error at ss went to
   -0.127% and at slow_passives_low to -0.141%, since the settling tail at
   the slow corners grew. CMFB switches four times wider on top of it left
   -0.047% at ss. Neither was kept (gain bench, extracted, hand runs of
   signoff sim).
