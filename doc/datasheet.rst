=====================================
First-stage MDAC, SKY130: datasheet
=====================================

1 Description
=============

The block is the first residue stage of a 10-bit, 20 MS/s pipelined
converter for an implantable bioimpedance monitor. It is a 1.5-bit MDAC
with an interstage gain of 2 on SKY130 1.8 V devices. In phase 1 the
differential input is sampled on Cs and Cf (0.25 pF each, each side) with
bottom-plate sampling, and two StrongARM comparators decide whether it lies
above +125 mV, below -125 mV or between. In phase 2 Cf closes around a
gain-boosted telescopic OTA and each Cs bottom plate is switched to vrefp,
vcm or vrefn, so that the residue is

::

    Vres = (1 + Cs/Cf) Vin - D (Cs/Cf) Vref,   D in {-1, 0, +1},  Vref = 0.5 V

A switched-capacitor CMFB holds the output common mode at vcm, and a
constant-gm generator with its own start-up circuit biases every analog
block. The residue drives the next stage's sampling network, which samples
it at the end of phase 2. The stage draws 1.64 mW at the typical corner
and needs no trim.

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
       of the boosters. The core is drawn in Magic (layout/ota.tcl) and
       every stage and amplifier bench simulates its C-only extraction.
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
       the buffered input common mode vcmi
   * - mdac_array
     - Cs and Cf of 11 x 11 um cap_mim_m3_1 each side, LVT bottom-plate
       switches, NMOS top-plate switches to vcmi on ph1e, DAC switches to
       vrefp, vcm and vrefn, feedback and output-shorting switches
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
     - driven through 100 ohm per side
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

4 Timing
========

@@TIMING@@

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

@@SPECNOTES@@

6 Typical curves
================

Each plot below is generated by ``make datasheet`` from the run named in
section 5, and says so in its PNG comment.

The residue transfer of the stage at tt, from the 24 conversions of the
stage bench (schematic, extracted ota), is shown below.

.. image:: residue_transfer.png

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

7 Model
=======

@@MODEL@@

8 Logic
=======

@@LOGIC@@

9 Layout and schematics
=======================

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

10 Verification
===============

@@VERIFICATION@@
