=====================================
First-stage MDAC, SKY130: datasheet
=====================================

1 Description
=============

The block is the first residue stage of a 10-bit, 20 MS/s pipelined
converter for an implantable bioimpedance monitor. It is a 1.5-bit MDAC
with an interstage gain of 2 on SKY130 1.8 V devices. In phase 1 the
differential input is sampled on Cs and Cf (0.29 pF each, each side) with
bottom-plate sampling, and two StrongARM comparators decide whether it lies
above +125 mV, below -125 mV or between. In phase 2 Cf closes around a
gain-boosted telescopic OTA and each Cs bottom plate is switched to vrefp,
vcm or vrefn, so that the residue is

::

    Vres = (1 + Cs/Cf) Vin - D (Cs/Cf) Vref,   D in {-1, 0, +1},  Vref = 0.5 V

A switched-capacitor CMFB holds the output common mode at vcm, and a
constant-gm generator with its own start-up circuit biases every analog
block. The residue drives the next stage's sampling network, which samples
it at the end of phase 2. The stage draws 2.11 mW at the typical corner
and needs no trim. The bias cell and the amplifier also have a 100 kS/s
mode for the monitor's slow inputs, selected by the static input slow, in
which their currents fall about 150 times and the amplifier runs in weak
inversion (section 7). The stage at 100 kS/s is not built yet, so slow
must be held low.

2 Block diagram
===============

The signal path and the blocks are drawn below. Each block is one xschem
schematic in xschem/, the stage above them is spice/mdac_stage.spice, and
the logic is rtl/mdac_logic.sv mapped to sky130_fd_sc_hd cells.

::

    vinp,vinn --+--> mdac_array (Cs, Cf, switches) --> ota (gain-boosted) --+--> voutp,voutn
                |          ^ DAC selects                      ^ cmfb       |
                +--> comparator x2 <-- ladder <-- vrefp_lad,vrefn_lad  +-- cmfb <-+
                          | q, done
                          v
       ph1,ph2,rst_n --> mdac_logic (phase drivers, code register, decoder) --> d1,d0
                      bias (constant-gm, start-up, vcmi) --> ota, cmfb, mdac_array

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Circuit
   * - ota
     - NMOS-input telescopic cascode with four folded-cascode boosters, a
       third of the tail current under CMFB control, and MIM compensation
       of the boosters. In the slow mode the booster references come from
       regular against lvt nfet diodes instead of resistors. The core is
       drawn in Magic (layout/ota.tcl) and every stage and amplifier bench
       simulates its C-only extraction.
   * - cmfb
     - switched-capacitor CMFB, C2 = 100 fF sensing and C1 = 25 fF
       refreshed in phase 1, reset with the outputs shorted while rst_n is
       low
   * - comparator
     - StrongARM with a signal pair and a threshold pair, NAND SR latch and
       a done output
   * - ladder
     - eight res_high_po units between vrefp_lad and vrefn_lad, taps at
       vcm +-62.5 mV, 0.5 pF on each tap against kickback
   * - bias
     - beta multiplier with a res_high_po resistor, start-up branch, and
       the buffered input common mode vcmi. In the slow mode a 0.65 Mohm
       resistor is switched into the core, a stronger start-up sink onto
       nb, and an lvt replica with a tail allowance into vcmi
   * - mdac_array
     - Cs and Cf of 12 x 12 um cap_mim_m3_1 each side, CMOS bottom-plate
       switches, DAC switches to vrefp, vcm and vrefn, feedback and
       output-shorting switches
   * - top_switch
     - the summing nodes to vcmi on ph1e: a 2 um LVT NMOS pair whose gate
       is boosted by a 76 fF MIM capacitor charged to vdd, with every
       device kept within 1.98 V
   * - mdac_logic
     - phase drivers that rebuild ph1, ph1e and ph2 at the switch gates,
       comparator clock, code register of two latches, one-hot DAC decoder
       gated by ph2, and the code outputs d1, d0

3 Ports
=======

The stage is the SPICE subcircuit mdac_stage with the ports below. Levels
are per side unless stated.

.. list-table::
   :header-rows: 1
   :widths: 20 12 28 40

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - one domain for analog and logic
   * - vinp, vinn
     - input
     - 0.9 V common mode, 1 Vpp differential
     - driven through 100 ohm per side. The residue error is specified for
       an input held during phase 1, as from a front-end sample-and-hold,
       or moving slowly. The input switches are plain CMOS, whose
       resistance follows the input, so at ss a full-scale input moving at
       the slope of a 10 MHz sine fails the 0.2% limit
   * - voutp, voutn
     - output
     - 0.9 V common mode, +-0.25 V each
     - residue into the next stage's sampling network
   * - vrefp, vrefn
     - input
     - 1.15 V, 0.65 V
     - DAC reference, 25 ohm source each; carries only the array's charge
   * - vrefp_lad, vrefn_lad
     - input
     - 1.15 V, 0.65 V
     - the ladder's own reference pins, 25 ohm source each
   * - vcm
     - input
     - 0.9 V
     - input and output common mode, DAC middle level
   * - ph1, ph2
     - input
     - 0 to vdd, 20 MHz
     - the clock's two phases, 50 ohm source, 100 ps edges (section 4)
   * - rst_n
     - input
     - 0 to vdd
     - low clears the code register, selects vcm and resets the CMFB
   * - d1, d0
     - output
     - 0 to vdd
     - stage code 00, 01, 10 for D = -1, 0, +1 (section 4)
   * - slow
     - input
     - 0 to vdd, static
     - high selects the 100 kS/s bias of the bias cell and amplifier
       (section 7); must be held low, because the stage at 100 kS/s is not
       built yet

4 Timing
========

The stage runs from the bench's two phases, ph1 and ph2, 50 ns a period.
The logic rebuilds ph1, ph1e and ph2 at the switch gates with their own
non-overlap, so the bench phases need only be 3 ns apart. The table below
places the events in a period. Bench edges are as driven. The other times
come from the logic bench (Icarus, mapped logic, delays of the typical
Liberty, 50 fF on each output) and are not transistor figures. The rows
ph1e_lead, phase_gap and the routed rows of section 5 give the same
intervals on transistors.

.. list-table::
   :header-rows: 1
   :widths: 46 22 32

   * - Event
     - Time in the period (ns)
     - Margin in the logic bench
   * - bench ph1 high, input tracked
     - 0 to 22
     -
   * - ph1e falls at the top-plate switches, sample taken
     - 22.44 to 22.49
     -
   * - comp_clk rises, comparators evaluate
     - 22.75 to 22.80
     -
   * - ph1 falls at the bottom-plate switches
     - 23.16 to 23.21
     - 0.72 ns after ph1e (0.3 ns needed)
   * - a decision made by this time is always loaded
     - 24.7
     -
   * - bench ph2 rises, code register closes
     - 25.0
     - last code change 0.55 ns before ph2 rises at the switches
   * - ph2 rises at the switch gates, DAC select on, d1 and d0 valid
     - 26.05 to 26.10
     - 2.85 ns after ph1 falls (0.5 ns needed)
   * - bench ph2 falls, d1 and d0 captured, next stage samples
     - 49.0
     - 23.49 ns setup from the last code change
   * - ph2 falls at the switch gates
     - 50.38 to 50.43
     -
   * - ph1e rises in the next period
     - 51.58 to 51.63
     - 1.20 ns after ph2 falls (0.5 ns needed)
   * - code register cleared, d1 d0 back to 01
     - 51.90 to 51.99
     - 2.88 ns hold after the capture edge

d1 and d0 come from the register that drives the DAC decoder, so they always
equal the code that the DAC used (10, 01 and 00 for D = +1, 0 and -1). They
are valid from the rise of ph2 at the switch gates until the register is
cleared after ph1e rises in the next period, and they must be captured on
the fall of the bench ph2, the edge on which the next stage samples. The
register loads each comparator's decision while its window is open, from
the rise of comp_clk to the rise of the bench ph2, and the window then
stays shut until the clear. A decision made by 24.7 ns is always loaded.
One made after 25.3 ns never is and leaves D = 0, and between the two
either result can occur. The 1.5-bit redundancy corrects both, because
only an input within a few millivolts of a threshold decides that late.
While rst_n is low the register is held clear, dz is selected in phase 2
and the CMFB is reset. rst_n must stay low for at least one period after
the supply and bias settle. The output_cm figures are for rst_n released
with 0 V at the input. With a large input while rst_n is low, the output
common mode starts tens of millivolts from vcm and exceeds 10 mV for
several periods after release. The residue error is not affected.

5 Specification
===============

Every row of the specification is given below with its figure at tt, ss
and ff, its limit, the bench that made it, and where the figure comes from.
The corners are tt (1.8 V, 27 C), ss (1.71 V, -10 C, resistors and
capacitors high) and ff (1.89 V, 85 C, resistors and capacitors low). The
30-sample rows run at tt with fixed seeds and give the band of mean plus
and minus 3 sigma. Rows marked (project) are the project's own, beside the
specification's. Area is reported only. "Schematic, extracted ota" means
that every block is schematic with estimated wire loads except the
amplifier, which is the C-only extraction of the drawn core. The noise
figure is an estimate: ngspice has no periodic noise analysis, so the
sampled kT/C is added to the amplifier's .noise in the amplify phase.

.. include:: datasheet_table.rst

Two rows hold only under the stage bench's input conditions:

- residue_error: the residue error is specified for an input held during
  phase 1, as from a front-end sample-and-hold, or moving slowly. The input
  switches are plain CMOS, whose resistance follows the input, so at ss a
  full-scale input moving at the slope of a 10 MHz sine fails the 0.2%
  limit.
- output_cm: the output_cm figures are for rst_n released with 0 V at the
  input. With a large input while rst_n is low, the output common mode
  starts tens of millivolts from vcm and exceeds 10 mV for several periods
  after release. The residue error is not affected.

Some rows are not run at every corner. Power is stated at the typical
corner only, as the specification states it. The 30-sample rows
(gain_mismatch, threshold_high, threshold_low) run at tt only. The logic
rows run once with no corner: the logic bench and reset test run in
Icarus, and the flow times its own slow and fast corners. The routed rows
run at ss and ff, where the routed logic is slowest and its edges fastest.
The rows whose names begin with slow are the 100 kS/s mode's (section 7);
slow_bias_current, slow_gm_id and slow_core_power are judged at tt only,
because a weak-inversion constant-gm reference moves with Vt and the
resistor corners, which slow_bias_ratio covers at every corner. The
crossing corners are run outside CI by ``make crossings``
(doc/crossings.rst), and the figures of theirs that miss stay open in
signoff/pending with their analysis in doc/open_rows.rst.

6 Typical curves
================

Each plot below is generated by ``make datasheet`` from the run named in
section 5, and says so in its PNG comment.

The residue error of the stage against its input, in % of span with the
offset removed, at tt, ss and ff, from the 24 conversions of each corner's
stage bench (schematic, extracted ota), is shown below. The dashed lines are
the specification's limit of 0.2% of span.

.. image:: residue_error.png

The loop gain and phase of the amplifier at the amplify-phase feedback
factor with full load, at tt, ss and ff (ota bench, extracted ota), are
shown below.

.. image:: loop_gain.png

The input-referred noise density of the amplifier in the amplify phase at
85 C (noise bench, .noise, extracted ota) is shown below. The sampled kT/C
is added to it in the noise row.

.. image:: noise_density.png

The output spectrum of the 10-bit converter model at tt (model bench) is
shown below.

.. image:: converter_spectrum.png

7 Amplifier and bias in both modes
==================================

The static input slow selects one of two bias modes of the bias cell and
the amplifier. In the fast mode (slow low) the stage runs at 20 MS/s with
the figures of section 5. In the slow mode (slow high), meant for 100 kS/s,
the bias cell switches a 0.65 Mohm res_high_po resistor into its core, so
the reference falls from 9.8 uA to a design value of 65 nA at tt, and every
current of the amplifier follows it down about 150 times. The amplifier's
input pair, cascodes and boosters then run in weak inversion. The levels
that the fast mode sets as a current through a resistor do not scale, so
the slow mode has its own:

- the booster references refp and refn come from a regular nfet diode
  against an lvt nfet diode, whose difference holds within a few tens of
  millivolts over process and temperature, instead of R1 and R2;
- vcmi comes from an lvt replica of the input pair with a tail allowance
  of a resistor 4.3 times the core resistor, about 0.2 V and PTAT;
- a start-up sink of four lvt devices is switched onto nb beside XMSN, so
  that the start-up branch lets go of the weaker reference;
- a diode switched in beside the amplifier's reference diode takes a third
  of ib_ota, which sets the amplifier's slow power.
- C5 and C6, 88 fF each, are switched onto the NMOS boosters' outputs gna
  and gnb, which holds those boosters' loop margin at ff as their current
  falls.

slow may change only while rst_n is low.

.. include:: datasheet_modes.rst

8 Model
=======

The real-number model model/mdac_stage.sv (module mdac_stage_model) is the
stage in SystemVerilog for Icarus. It has the stage's sampling and code
ports, so the logic bench can run it beside the mapped logic. In phase 2 it
settles towards

::

    Vres = [(1 + Cs/Cf) Vin - D (Cs/Cf) Vref] / (1 + 1 / (A(Vres) beta))
           + c0 + c1 Vres + c2 Vres^2

where A(Vres) is the open-loop gain at the output it settles to, read from
a table, and the last three terms are the charge injection and the next
stage's kick. The output slews at the measured rate until its error falls
to the slew rate times tau, and then settles with the single pole of
tau = 1 / (2 pi beta GBW). Each comparator decides
``t0 + tau_c ln(v1 / abs(overdrive))`` after comp_clk rises, so an input
near a threshold decides late and one exactly at it never does. The sample carries a fixed-seed noise
draw. Vref is the reference as seen at the pins.

The model bench (``signoff sim signoff/mdac.toml model``) takes every
parameter from block runs that it makes itself at the same corner, through
the netlists that signoff gives it. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - Cs/Cf
     - the array's capacitors in the netlist
   * - A(Vres)
     - DC sweeps of the open-loop ota over the output swing, extracted ota
   * - beta GBW, slew rate, noise
     - amplify-phase runs of the ota with the real capacitors and load
   * - offsets, t0
     - the comparator bench's threshold search and its 2 mV decision time
   * - c0, c1, c2, Vref at the pins
     - the stage with its comparators replaced by code stand-ins, four
       inputs other than the eight of the agreement

The bench then runs the whole stage on transistors for 8 conversions whose
residues span -0.5 to +0.5 V, runs the model on the same inputs, and takes
both residue errors exactly as the stage bench does. model_agreement is
the largest difference of the two, and model_residue the model's own
residue error. The converter model puts an ideal 9-bit back end behind the
stage model (output code D 256 + round(512 Vres)) and converts a coherent
sine of 0.49 V amplitude, 101 cycles in 1024 points, with the comparator
offsets and the noise of the same run.

Three effects are not in the model. The booster doublet is left out, so
settling is single-pole. The transistor stage's residue depends slightly
on the previous conversion's residue at ss (about 1 mV per volt), which
the model has no memory for, and this sets most of the agreement at ss.
The regeneration constant tau_c is a nominal 0.05 ns, with only t0 fitted.

9 Logic
=======

The logic rtl/mdac_logic.sv is mapped to sky130_fd_sc_hd cells by Yosys
(scripts/synth_logic.tcl) for the transistor benches, and placed and routed
by the kit's stock OpenROAD flow (flow/, ``make flow``) for the routed
bench and the slack rows. Its register and select timing is given in
section 4.

The self-checking logic bench (benches/logic_tb.sv) runs the mapped logic
in Icarus, with delays of the typical Liberty written into SDF by OpenSTA,
around the real-number model. It drives ph1, ph2 and rst_n through 451
periods with comparator decisions in every order: high first, low first,
together, one or both late past the deadline, and never. It checks the
order of the phases at the outputs, break-before-make and no select change
inside phase 2, D = 0 for an undecided comparator, and d1 and d0 against
the model's code at the capture edge. The reset test (benches/logic_reset.sv)
checks every output of the mapped logic for X or Z at every 0.25 ns after
rst_n, over 24 periods.

The flow script flow/run_flow.tcl runs the stock flow with the slow and
fast corners (CORNERS = slow fast) and a 5% derate. The constraints time
the bench phases as inputs of a 50 ns virtual clock, the comparator
outputs within the window after ph1e falls, the code register against its
24.7 ns deadline, and the phase order as data checks between the driver
pins. The delay cells and drivers are protected from resizing and
buffering. One interval can't be timed by OpenSTA, because it cuts the
loop between the phase drivers at the ph2_late input of the ph1e gate:
the gap from phase 2 off to phase 1 on. The routed bench measures it on
transistors instead (row routed_phase_gap).

10 Layout and schematics
========================

The amplifier core is drawn by layout/ota.tcl in Magic as a symmetric core:
the input pair is a common-centroid quad, the loads and cascodes are
interdigitated with dummies at each end, and the boosters mirror about the
axis. ``signoff run signoff/ota.toml`` holds it to zero DRC errors, an LVS
match and the phase margin of its extraction. The picture below is made by
``make picture``.

.. image:: ota_layout.png

The schematics of the amplifier and of the capacitor array, exported from
xschem by ``make datasheet``, are shown below.

.. image:: ota_schematic.png

.. image:: mdac_array_schematic.png

11 Verification
===============

CI runs .ci/run on every landing. It builds the netlists, the mapped and
the routed logic and the drawn core from source, runs the project's tests
of its own measurements (tests/), and then ``signoff run`` on
signoff/mdac.toml and signoff/ota.toml. signoff holds each row to the
locked limits, runs the faults below on copies of the project, and
prints its verdict last. Only SIGNOFF PASS is signed off.

Each planted fault is a patch that a designer could have made, and each
must turn a passing row into a failing one. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - tests/faults/cmfb_reset.patch
     - the gates of the control-node reset switch tied off
     - output_cm_reset (gain bench)
   * - tests/faults/booster_reference.patch
     - the resistor that sets the PMOS boosters' reference drawn 71 um long
       instead of its design length
     - model_residue (model bench)
   * - tests/faults/logic_select_gate.patch
     - the DAC decoder gated by the bench ph2 instead of the rebuilt ph2
     - logic_bench (logic bench)
   * - tests/faults/slow_refp_fast_path.patch
     - the switch that opens refp's fast resistor path in the slow mode
       tied on, so refp stays a few millivolts below vdd
     - slow_headroom (ota_slow_levels bench)
   * - tests/faults/layout_shared_gate_track.patch
     - the boosted cascode gates gna and gnb drawn on one shared track,
       which shorts them
     - LVS of signoff/ota.toml

The design review (doc/design_review.rst) lists each fault found in the
plan with the run that covers it, and doc/failures.rst keeps each design
failure met on the way with its cause and fix.
