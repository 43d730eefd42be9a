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
and the common-mode loop.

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
     - every device of top_switch keeps |Vgs|, |Vgd| and |Vds| within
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
