=============
Design review
=============

1 Method
========

The plan was reviewed before design by readers who had no part in it and
who got only the specification and the plan. Each later change of the
architecture went through the same kind of review. Every finding below names
its failing case, its severity, the fix and the run that covers it. Runs are
named as ``signoff sim signoff/mdac.toml BENCH --corner C`` (shortened to
BENCH at C) or as the whole ``signoff run`` of a configuration. Unless a
line says otherwise, the amplifier in a stage, gain, threshold, ota or noise
run is the extracted drawn core and every other block is schematic. "Whole
mdac run" is the signoff run of both configurations on commit a589469,
which the datasheet's table also gives.

2 Review of the plan
====================

The first review found seven major faults and three minor ones.

.. list-table::
   :header-rows: 1
   :widths: 25 8 30 37

   * - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1 CMFB control node has no DC path, so .op, .ac and .noise find no
       operating point
     - major
     - cmc held through 1 Tohm at the converged relation of the
       switched-capacitor CMFB
     - ota and noise benches print the output common mode and check every
       cascode and booster output against fixed margins; DC state correct
       at tt, ss and ff (output common mode within 0.7 mV)
   * - R2 CMFB starts unsettled after reset
     - major
     - rst_n resets C1, C2, the control node and the outputs; vcmi from a
       buffer that settles before the first counted conversion
     - rows output_cm (stage) and output_cm_reset (gain, four conversions)
       at 10 mV: 5.0, 8.2 and 6.8 mV (stage) and 3.8, 7.7 and 4.0 mV (gain)
       at tt, ss and ff
   * - R3 ladder current drops the DAC reference
     - major
     - ladder on its own pins vrefp_lad and vrefn_lad
     - row code_step (stage): step of the residue error between code
       regions after the gain term is fitted, at most 0.02% of span. It is
       0.0040, 0.0144 and 0.0033% at tt, ss and ff (whole mdac run). The
       earlier 0.0216% at ff came from a 16 um equalising switch, now
       removed
   * - R4 model leaves out 0.08% of the budget
     - major
     - model takes gain against output voltage, injection and the
       next stage's kick, and the reference at the pins from block runs
       at the same corner; the booster doublet is not modelled
     - row model_agreement (model bench, 8 conversions with residues from
       -0.5 to +0.5 V), at most 0.05% of span: 0.0042, 0.0456 and 0.0044%
       at tt, ss and ff before the bootstrapped switch; 0.0053, 0.0322
       and 0.0060% after it (whole run on commit 9d95984). At ss the
       transistor residue depended on the
       previous conversion's residue by 1.16 mV per volt (a 12-conversion
       hand run at ss). About 0.6 mV/V is the next-stage copy's top plates,
       whose NMOS switches with about 0.1 V of overdrive do not finish
       their reset, and about 0.4 mV/V the kick on vcmi at the start of
       phase 1, sampled through input switches whose resistance follows the
       input. Ideal copy switches give 0.028% at ss. A coefficient on the
       previous residue in the model made the agreement worse (0.057%),
       because the memory is not linear, so the model has no such term.
       Both causes were fixed in the circuit: the copy's bootstrapped
       switch finishes its reset, and vcmi's decoupling of 5.4 pF halves
       the kick at the start of phase 1
   * - R5 comparator-to-DAC path misses its window
     - major
     - ph1 falls at 22 ns, code register with a deadline, break-before-make
       decoder
     - phases bench rows ph1e_lead, phase_gap and phase_codes at tt, ss and
       ff; threshold bench (inputs at each threshold plus 0, 0.1, 1, 10 and
       30 mV, judged against the code that the DAC used) rows
       threshold_edge_function and threshold_edge_residue at ss and ff.
       ph1e ahead of ph1 by 0.54, 0.73 and 0.44 ns and gap 0.86, 1.24 and 0.65 ns at tt,
       ss and ff, no code error; no threshold-edge error, residue 0.073 and
       0.027% of span at ss and ff
   * - R6 phase margin is worst at ff and at passive crossings
     - major
     - margins budgeted at ff and at ss with res and cap low
     - ota bench: 84.9, 85.3 and 84.1 degrees at tt, ss and ff; 83.7 to
       85.5 degrees at the crossings in doc/crossings.rst
   * - R7 noise is worst at ff with cap low
     - major
     - amplifier noise budgeted at ff, cap low, 85 C
     - noise bench at 85 C: 169, 160 and 181 uV rms at tt, ss and ff
   * - CPU estimate 85 against 78 minutes
     - minor
     - bench table recounted
     - the whole ``signoff run signoff/mdac.toml`` took 22.4 minutes on 8
       cores (14.0 for the rows, 8.4 for the three planted faults), and
       signoff/ota.toml 1.9 minutes; the three stage runs and the 30 gain
       samples take most of the rows' time, and the booster-reference fault
       most of the faults' time. The model bench has since run its eight
       stage conversions beside its block runs, which took one model run
       at ss from 4.5 to 2.3 minutes with the same figures
   * - PMOS booster output range at ss, -10 C
     - minor
     - ota bench prints each booster output against its range
     - every booster output inside its range with margin at tt, ss and ff
   * - 30-sample 3 sigma depends on the seed
     - minor
     - fixed seeds
     - signoff draws fixed seeds

3 Second review
===============

The second review read the work that closes the corners, draws the
amplifier and adds the model and logic.

.. list-table::
   :header-rows: 1
   :widths: 25 8 30 37

   * - Failing case
     - Severity
     - Fix
     - Run and result
   * - L1 amplifier noise allowance taken at tt
     - major
     - noise levers sized from ff with cap low
     - noise bench at 85 C, every corner
   * - L2 device probes void every run on the extracted amplifier
     - major
     - DC checks from labelled net voltages with fixed margins, gate
       capacitance of the loop break a constant from the schematic run,
       inner nets labelled in the drawn top cell
     - ota and noise benches run on the extracted core at tt, ss and ff
   * - L3 a bench that holds the undrawn bias cell fails the drawn
       amplifier's row
     - major
     - signoff/ota.toml lists the ota alone and the ota bench includes the
       bias netlist, which is netlisted as a subcircuit
     - ``signoff run signoff/ota.toml``: SIGNOFF PASS
   * - L4 booster-reference fault cannot fail the model's agreement
     - major
     - model prints its own residue error, held by a project row
     - row model_residue (model bench), at most 0.2% of span: 0.040, 0.119
       and 0.073% at tt, ss and ff; the faults check of the whole mdac run
       catches tests/faults/booster_reference.patch on it, with 0.32 to
       0.43% at the three corners
   * - L5 layout could fall between two pieces of work
     - major
     - the drawn core is finished before the model work
     - the ota core is drawn, DRC and LVS clean, and every stage and
       amplifier bench simulates its extraction
   * - Wiring outside the drawn core
     - minor
     - stays estimated in the group of the block at its other end
     - spice/mdac_stage.spice
   * - New measurements need short tests
     - minor
     - known answer, both orders, garbled input
     - tests/run_tests.tcl (residue, code step, DAC-code judge),
       tests/model_tests.tcl (agreement, model residue, SNDR),
       tests/flow_tests.tcl (slack of both corners, violations, routed
       netlist), tests/logic_tests.tcl (logic bench and reset figures) and
       tests/routed_tests.tcl (routed lead, gaps and deadline on synthetic
       waveforms), all run by ``make test``
   * - Threshold-edge runs need the DAC's code
     - minor
     - residue judged against the code that the DAC used
     - threshold bench with ``residue.tcl -judge dac``

4 Review of the phase order and common-mode cases
=================================================

A third reading of the plan found four cases in the logic, the phase order
and the common-mode loop; P5 was found later, on the whole stage.

.. list-table::
   :header-rows: 1
   :widths: 25 8 30 37

   * - Failing case
     - Severity
     - Fix
     - Run and result
   * - P1 the phase spacing of the routed logic is never checked
     - major
     - stage run on the routed netlist with its wire loads
     - routed bench (four conversions of the stage on the flow's netlist
       with its SPEF wire capacitance) at ss and ff: ph1e ahead of ph1 by
       0.77 and 0.48 ns, gap 1.08 and 0.58 ns, register closed 1.20 and
       0.64 ns ahead of the first DAC select, 2.72 and 2.82 ns from the
       sampling instant to the register's closing, no conversion error
       (whole mdac run)
   * - P2 nothing makes the next stage sample before this stage's ph2
       switches open
     - major
     - the next-stage copy uses bottom-plate sampling and is driven by a
       second logic instance on swapped phases, this stage's ph2 falls
       through two delay cells, and the residue is read from the charge
       that the copy holds
     - row next_lead (stage) of at least 0.3 ns: 0.77, 1.05 and 0.64 ns at
       tt, ss and ff
   * - P3 common-mode stability is checked only with the heaviest load
     - major
     - a second loop run with the phase 1 switch states and load
     - row cm1_phase_margin (ota) of at least 45 degrees: 88.6, 88.4 and
       88.7 degrees at tt, ss and ff
   * - P4 the time when d1 and d0 are valid is not defined
     - major
     - d1 and d0 are valid from the rise of ph2 at the switch gates until
       the register is cleared after ph1e rises in the next period, and
       are captured on the fall of the bench ph2 (datasheet, section 4).
       The window of the register stays shut from the bench ph2 rise until
       the clear, so a late decision can't reload it in phase 2
     - logic bench (Icarus, mapped logic with typical delays from the tt
       Liberty): the code is checked at every capture edge and must not
       move between its valid edge and the capture edge, over 451 periods
       with comparator decisions in every order. Row logic_bench: 0
       failures
   * - P5 residue_error and output_cm hold only for an input held in
       phase 1 and 0 V when rst_n rises
     - minor
     - the datasheet and README name both conditions
     - no bench; whole-stage hand runs, not repeated here

5 Review of the changed plan
============================

Adding load capacitance, a vcmi buffer and new switches changed the
architecture, so the changed plan was reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 25 8 30 37

   * - Failing case
     - Severity
     - Fix
     - Run and result
   * - N1 1 to 1.5 pF of load cannot close noise at ff, cap low, and larger
       Cs and Cf buy only 12 uV
     - high
     - two grounded MIM loads of about 2 pF inside the ota, Cs and Cf kept
     - noise bench at 85 C, every corner
   * - N2 a code-step row of 0.01% of span is below what finite gain and
       capacitor mismatch allow
     - high
     - the gain term is fitted first and the row takes the reference
       settling budget, 0.02% of span, on nominal runs
     - row code_step (stage)
   * - N3 the CMFB takes about 16 periods to converge from a 0.3 V error
     - medium
     - reset precharges C2 with the outputs at vcm and the control node at
       cmbias; the vcmi buffer current is sized against its decoupling
     - rows output_cm and output_cm_reset; the planted fault
       fault_cmfb_reset is caught by output_cm_reset (524 mV at tt)
   * - N4 a 3 ns slewing goal needs 600 to 770 uA of tail
     - medium
     - goal dropped, settling judged on transistors
     - stage rows residue_error and function
   * - N5 a flipped voltage follower for vcmi has about 12 degrees of margin
       with MIM decoupling
     - medium
     - five-transistor NMOS-input buffer with the decoupling capacitor as
       its dominant pole
     - row vcmi_phase_margin (vcmi) of at least 45 degrees: 91.1, 94.6 and
       90.9 degrees at tt, ss and ff
   * - N6 a load capacitor between the outputs is shorted in phase 1
     - medium
     - one grounded capacitor per output
     - row cm1_phase_margin (ota)
   * - N7 twenty separate threshold runs would not fit the CI time
     - medium
     - one run per corner that steps the input every conversion
     - threshold bench, eleven conversions
   * - N8 wider booster inputs add to the cascode-source capacitance and
       can raise booster noise
     - low
     - booster noise lowered with current and long current sources
     - noise bench; booster input pairs kept at W 8 um

6 Review of next-stage sampling
===============================

The third review read the plan for the next stage's sampling, the slow
mode and more drawn blocks. The findings on sampling are below; T2 and the
slow-mode findings belong to the slow mode, which is not built yet and
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 25 8 30 37

   * - Failing case
     - Severity
     - Fix
     - Run and result
   * - T1 the gain budget left out this stage's own error
     - major
     - the gain deck prints this stage's own output error at the end of
       phase 2 beside the held residue in every sample; Cs and Cf of
       12 x 12 um; the copy's kick cut by flat bottom-plate switches
     - gain bench, 30 samples at tt, both figures printed: band -0.0796% to +0.0331%
       (mean -0.023%, 3 sigma 0.056%), nominal held residue -0.0197% and
       own part -0.0286% (whole ``signoff run signoff/mdac.toml`` on
       commit 9d95984). The own part stays above the plan's budget of
       -0.008%: it is the amplifier's settling, and more current needs the
       amplifier redrawn (doc/open_rows.rst, section 1, attempt 10)
   * - T3 a slow top-plate edge cannot cut the kick at 20 MS/s
     - major
     - no slow edge: the bootstrapped switch turns off within about
       0.2 ns
     - met by leaving the circuit out; no trial of it was made. The
       kick was cut instead by bottom-plate switches whose resistance is
       flat over the swing (doc/open_rows.rst, section 1, attempt 9)
   * - T4 a complementary top-plate switch needs about 1 ps of edge
       alignment
     - major
     - no complementary top-plate switch: top_switch is an NMOS pair
     - met by leaving the circuit out; no trial of it was made
   * - T5 the bootstrapped gate's voltage rule could not be met as written
     - major
     - every device of top_switch keeps the magnitudes of Vgs, Vgd and Vds within
       1.98 V, and a gate exceeds 1.98 V over its body only while its
       channel is inverted
     - the top_switch bench drives the cell from the stage's logic and
       bias cell and prints the worst device over three periods, rows
       switch_stress and switch_gate_body at tt, ss and ff and at every
       crossing (make crossings): worst 1.866, 1.792 and 1.934 V at tt, ss
       and ff (whole run on commit 9d95984) and 1.949 V at fast_cold
       (make crossings on the same commit); gate over body at most -0.09 V. The gain and stage decks do not
       print it; they run the same cell at the same corners
   * - the copy's bottom-plate switches and this stage's input switches
       differ
     - minor
     - the copy stands for the next stage's input, which this stage's
       amplifier drives: its switches are nfet lvt 4 um and pfet lvt
       32 x 0.35 um, flat within 10% over the swing. This stage's input
       switches, driven by the front end, keep nfet lvt 8 um and pfet
       16 um, because the flat ones raised the output common-mode error at
       ff to 12.2 mV (doc/failures.rst). Both use the same top_switch cell
     - stage bench at ff, output_cm; gain bench at tt
   * - the copy's top plates returned to an ideal source through 25 ohm
     - minor
     - the copy's vcmi comes from a second bias cell on the copy's own
       supply, with its buffer and decoupling
     - gain and stage benches; the copy's vcmi moves by about 2.5 mV at
       its sampling edge at tt (hand run of the gain deck)

7 Review of the slow mode's bias and amplifier
==============================================

The fourth review read the plan for the 100 kS/s mode's bias and the
amplifier redrawn for both modes, against the netlists, the benches and the
landed runs. Its findings and the runs that cover them are below. Figures
named "whole run" come from the ``signoff run`` of both configurations in the CI run (.ci/run on a clean clone) of
commit ee13d3f, with the amplifier extracted from its redrawn layout; the
others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 25 8 30 37

   * - Failing case
     - Severity
     - Fix
     - Run and result
   * - U1 the booster references refp and refn are set inside the
       amplifier by resistors and would fall to 1 to 3 mV at a 150th of
       the current
     - major
     - in the slow mode refp and refn come from a regular nfet diode
       against an lvt nfet diode (MD1 over MD3 below vdd, MD2 under MD4
       above the tail), fed by vpbb and ibias mirrors that slow switches
       on, while switches open the paths through R1 and R2. The two
       threshold voltages move together, so the level holds over process
       and temperature
     - ota_slow_levels bench at tt, ss and ff (whole run), refn - tail and
       vdd - refp printed against their windows (0.1 to 0.4 V and 0.1 to
       0.45 V): refn - tail 0.200, 0.169 and 0.237 V, vdd - refp 0.293, 0.287 and 0.294 V at tt, ss and ff
   * - U2 the start-up pull-up outweighs the slow reference, so the bias
       never lets go
     - major
     - in the slow mode four lvt sinks of 40 um at L = 1 um are switched
       onto nb beside XMSN, so the sink is many times the pull-up; the
       bench measures the sink by pushing current into st
     - bias_slow bench from a 100 ns step and a 5 us ramp, final values
       averaged over 150 to 160 us: sink over pull-up 28.6, 37.5 and 21.7 at tt, ss and
       ff (whole run) and 16.4 to 48.6 at the crossings (hand runs of
       ``signoff sim crossings/mdac.toml bias_slow``); start-up 16.1, 24.2 and 10.3 us
   * - U3 a reference current held within 20% at every corner fails a
       correct weak-inversion circuit
     - major
     - 65 nA design value held within 20% at tt only; at every corner the
       amplifier's reference current against the bias resistor's branch
       within 0.8 to 1.2
     - rows slow_bias_current (tt) and slow_bias_ratio (tt, ss, ff):
       +0.77% at tt; ratio 1.017, 1.009 and 1.026 at tt, ss and ff
   * - U4 pending amplifier rows would hide a wrong slow-mode level
     - major
     - row slow_headroom, met at every corner, holds every stacked device
       and booster source and sink at 0.1 V or more, the levels in their
       windows and the output common mode within 10 mV; the mode's planted
       fault leaves refp on its fast path
     - ota_slow_levels bench: slow_headroom 0.0099, 0.0083 and 0.0099 V at tt, ss and ff (whole
       run); fault_slow_refp_fast_path is caught by slow_headroom in the whole run. In the run of 59ef44c it was not caught, because its patch changed only the schematic while the benches simulate the extracted core; the patch now changes the drawn core too (commit 052bbe8), but the whole run of da24f18 still left it uncaught, since the faulted amplifier's DC sweep never reached the swing and its ERROR voided the ota_slow run before slow_headroom was judged. slow_headroom is now judged in the ota_slow_levels bench, one operating point with no sweep: a patched copy gives -0.0956, -0.0961 and -0.0996 V at tt, ss and ff (hand runs of signoff sim on a copy with the patch applied and make layout netlists)
   * - U5 the mode's runs cost more than CI can give
     - major
     - the stage decks solve with KLU; the slow benches keep short runs
       (an explicit maximum step of 10 ns in the slow bias deck)
     - section 8 gives the cost of each run before and after, and the
       figures that KLU moved
   * - U6 this stage's settling at ss is the last gain error
     - major
     - core current 1.5 times with the overdrive kept (input pair 72 um,
       NMOS cascodes 80 um, PMOS cascodes 100 um at L = 0.35 um, loads
       240 um), load capacitors 28 x 28 um, faster boosters with smaller
       compensation
     - rows beta_gbw, booster_speed and own_gain_error (whole run):
       beta x GBW 130.5, 102.5 and 165.0 MHz; own gain error -0.0076, -0.0107 and -0.0080%; booster_speed 1.52, 1.70 and 1.15, open at ff in signoff/pending (doc/open_rows.rst, section 5); gain_mismatch -0.055% to +0.055% at tt; dc_gain 94.5, 94.8 and 83.0 dB, and 80.8 dB at fast_hot_low after the NMOS boosters' mirrors and cascodes were widened (doc/crossings.rst); slow_boost_phase_margin 57.3, 57.8 and 51.4 deg with C5 and C6 switched onto gna and gnb in the slow mode
   * - U7 the table calls the switch bench a drawn-amplifier run, and
       the residue plot hides the error
     - minor
     - every bench names what it simulates, and the table generator fails
       on a bench without a name; the datasheet plots the residue error
       in % of span at tt, ss and ff
     - ``make datasheet`` on the whole run: README, doc/datasheet_table.rst
       and doc/residue_error.png

Lesser findings of the fourth review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 8 30 37

   * - Failing case
     - Severity
     - Fix
     - Run and result
   * - the CMFB loops and the vcmi buffer had no slow-mode margins, and
       the vcmi bench voids a run under 5 uA
     - minor
     - ota_slow prints both common-mode loops, and vcmi_slow is a bench of
       its own with weak-inversion windows
     - rows slow_cm_phase_margin and slow_vcmi_phase_margin (whole run):
       86.7, 87.1 and 86.3 deg; 90.4, 90.4 and 90.4 deg at tt, ss and ff
   * - the ota bench's gate loads were strong-inversion values
     - minor
     - the fast bench's copies of the input and cmc gate capacitance are
       89 fF and 200 fF from the redrawn schematic at tt, and the slow
       bench has its own from the slow operating point
     - ota and ota_slow benches
   * - vcmi's buffer slews its 5.4 pF slowly after a change of mode
     - minor
     - printed, no row yet: the change of mode belongs to the stage at
       100 kS/s, which is open in signoff/pending
     - bias_slow bench: vcmi within 5 mV of its slow value 9.2 to 15.4 us
       after slow rises, at the corners and crossings (hand runs of
       ``signoff sim`` on commit d4aab8f), against the 20 us reset
   * - a ladder provision, the stage fixture's next-stage bias, the
       top_switch bias in the slow mode and the model's slow set
     - minor
     - belong to the stage at 100 kS/s
     - open in signoff/pending (slow_stage)
   * - the input pair's margin at ss
     - minor
     - the fast bench keeps its margin of 0.115 V for the pair, set when
       the pair's vdsat at ss was 65 mV. The redrawn pair has a vdsat of
       74 mV at ss, so the check there holds the pair at 46 mV above
       vdsat, not 50 mV
     - ota bench at ss, smallest headroom 5 mV (pair), schematic run

8 Cost of the runs
==================

The cost of each bench in one whole ``signoff run`` is given below, in CPU
minutes (user plus sys) with one thread for each ngspice run. Each figure
was measured with ``signoff sim`` at tt (and at ss where given) on a shared
machine, where one run moves by up to 10%, so each before and after pair
was run back to back. ff costs of the threshold, routed and model benches
were taken equal to ss.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a whole run
     - CPU minutes before
     - CPU minutes with KLU
   * - stage
     - 3
     - 27.9
     - 19.4
   * - gain (30 samples, 3 nominal, 3 for fault_cmfb_reset)
     - 36
     - 89.7
     - 61.9
   * - threshold
     - 2
     - 9.0
     - 7.5
   * - routed
     - 2
     - 4.8
     - 3.8
   * - model (3, and 3 for fault_booster_reference)
     - 6
     - 51.4
     - 38.4
   * - phases, comparator, ota (both configurations), noise, bias,
       vcmi, top_switch, logic, flow
     - 54
     - 31.5
     - 31.5
   * - total before the slow mode
     -
     - 214.3
     - 162.5

KLU was set once in benches/conversions.sp, so the stage, gain,
threshold and routed decks and the model's stage and array runs all take
it. The figures it moved are listed below, each against a tenth of its
margin, from paired runs of ``signoff sim`` with the extracted amplifier of
commit ababeb3.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Before, after
     - Margin
   * - gain, tt
     - own gain error
     - -0.028611, -0.028596 %
     - 0.00139 %
   * - gain, tt, samples 1 and 2
     - gain error
     - -0.017107, -0.017096 % and -0.035620, -0.035345 %
     - 0.020 % (band)
   * - gain, tt, ss, ff
     - output_cm_reset
     - 5.596, 5.598; 7.404, 7.401; 5.701, 5.696 mV
     - 4.40, 2.6, 4.3 mV
   * - stage, tt
     - residue_error, code_step
     - 0.011066, 0.011078 %; 0.003781, 0.003794 %
     - 0.189 %; 0.0162 %
   * - stage, ff
     - output_cm
     - 9.104, 9.114 mV
     - 0.886 mV
   * - stage, ss
     - code_step
     - 0.005085, 0.0051 %
     - 0.0149 %
   * - threshold, ss
     - threshold_edge_residue
     - 0.010028, 0.010126 %
     - 0.19 %
   * - routed, ss
     - ph1e_lead
     - 0.6341, 0.6326 ns
     - 0.334 ns
   * - model, ss
     - model_agreement
     - 0.032169, 0.032344 %
     - 0.0178 %

A coarser print step was tried on the gain deck and rejected: 0.5 ns of
maximum step cut its points from 5,040 to 2,981 but its CPU time only from
139 to 114 s, and it moved the own gain error at tt by 0.0006%, four times
a tenth of its margin. The slow mode adds the bias_slow, vcmi_slow, ota_slow and noise_slow runs at three corners and the slow fault's reruns of ota_slow, about 25 CPU minutes, most of them in the ota_slow DC sweep (about 3.5 minutes a corner). The whole of
.ci/run on a clean clone took 29 minutes 53 seconds and 158.5 CPU minutes (user 157.1, sys 1.4) on 8 cores, on commit 59ef44c.

The amplifier benches' DC sweeps were the next cost. Under the kit's hsa
mode, which signoff's start-up file sets, ngspice fails to converge each
point of a DC sweep of the fixture from the point before and falls back to
gmin stepping at every point (167 gmin-stepped points in 161 for ota_slow
at tt, 126 in 121 for ota; without hsa, 9 in all), so each point costs 2 to
3 s. A hand run of the ota_slow deck of commit da24f18 took 6 minutes 45
seconds at tt. Two changes, with no figure moved beyond a tenth of its
margin:

- Each sweep is cut to the part of its own grid that takes the output past
  the ends of the swing at the lowest gain met, with its ERROR lines kept:
  ota from +-0.6 mV to +-0.2 mV in 10 uV steps (121 to 41 points), ota_slow
  from +-40 uV to +-25 uV in 0.5 uV steps (161 to 101 points). The points
  inside the swing are the same points, so the gain read is the same.
  The ota bench's 10 uV grid was later found to overstate the gain (doc/
  failures.rst, "DC gain read between points outside the swing"), and it
  now sweeps +-60 uV in 1 uV steps (121 points), which moves dc_gain as a
  correction, not as a saving.
- signoff/ota.toml, whose one locked row is the drawn amplifier's phase
  margin, runs the ota_loop deck (operating point, its common-mode check and
  the differential loop) in place of the whole ota bench, which the stage's
  configuration runs on the same extraction. Its spec check fell from
  270 s to 11 s with the same figures (83.18, 84.31 and 80.54 deg at tt, ss
  and ff).
- The ota fixture takes KLU, which halves the time of each gmin-stepped
  point (35 s against 70 s for a 33-point test sweep, same gain to 1e-7 dB).

The slow levels, margins, slow_headroom and slow_core_power moved to a
bench of their own, ota_slow_levels (one operating point, 2 s), which the
slow fault reruns in place of the whole ota_slow bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure, tt, ss, ff
     - Before (CI run of da24f18)
     - After (signoff sim, this change)
     - Margin
   * - ota
     - dc_gain
     - 95.16553, 95.52190, 81.26203 dB
     - 95.16553, 95.52190, 81.26203 dB
     - 1.26 dB (ff)
   * - ota
     - phase margins, beta_gbw, booster_speed
     - as after
     - equal in every printed digit but cm1 at ss, 88.40942 to 88.40915 deg
     - 43 deg
   * - ota_slow
     - slow_dc_gain
     - 96.32879, 96.65563, 92.83709 dB
     - 96.32854, 96.65582, 92.83731 dB
     - 12.8 dB (ff)
   * - ota_slow
     - slow loops and slow_gm_id
     - as after
     - equal in every printed digit
     -
   * - ota_slow_levels
     - slow_headroom, slow_core_power (tt)
     - 0.0098995 V, 13.40225 uW
     - 0.0098995 V, 13.40225 uW
     - 0.0099 V, 1.6 uW

Hand runs of one bench at one corner, 8 runs sharing 8 cores: ota took 54,
58 and 48 s at tt, ss and ff, and ota_slow 105, 92 and 109 s, where the
whole run of da24f18 had given them 325, 377, 265 s and 358, 242, 448 s of
wall time; the slow fault's three ota_slow reruns (about 14 CPU minutes)
became three ota_slow_levels runs of 2 s.

The whole of .ci/run on a clean clone with an empty HOME, on 8 cores, cost
what the table below gives (user plus sys of ``time bash .ci/run``). The
runs of 052bbe8 and da24f18 shared the machine with other jobs or came
before the DC sweeps were cut.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU minutes
     - What changed
   * - 59ef44c
     - 29 min 53 s
     - 158.5
     - KLU in the stage decks
   * - 052bbe8
     - 42 min 25 s
     - 247.7
     - slow fault on the drawn core; other jobs on the machine
   * - da24f18
     - 38 min 44 s
     - 223.4
     - same benches, idle machine
   * - 5d8e6c9
     - 30 min 26 s
     - 193.1
     - DC sweeps cut, KLU in the ota fixture, the slow fault on
       ota_slow_levels; the ota sweep back to 121 points in 1 uV steps
   * - ee13d3f
     - 27 min 8 s
     - 167.4
     - signoff/ota.toml on the ota_loop deck

In the run of ee13d3f the gain bench's 33 runs take the largest share, then
the three stage runs, the ota bench, threshold, phases and the comparator's
30 samples; every slow-mode bench but ota_slow takes under a minute.
