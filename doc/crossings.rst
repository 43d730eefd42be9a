=========
Crossings
=========

1 Runs
======

The shortest bench of each block was run once at the crossings that the
specification's ranges allow, outside CI, by ``make crossings``. Its
configuration is crossings/mdac.toml, which holds the five corners below and
the limits of signoff/mdac.limits.toml for the rows that those benches give.
The amplifier is the extracted drawn core and every other block is
schematic. The figures below come from one run of ``make crossings`` on
commit 9d95984 (branch bootstrap before it landed): the bootstrapped top-plate
switch of 2 um, Cs and Cf of 12 x 12 um, the next-stage copy's flat
bottom-plate switches and vcmi's 5.4 pF decoupling. The top_switch bench
joined the crossings in this run, with the rows switch_stress and
switch_gate_body of the third review's finding T5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - fast_hot_low
     - ff
     - 1.71 V
     - 85 C
     - low
   * - fast_cold
     - ff
     - 1.89 V
     - -10 C
     - low
   * - slow_passives_low
     - ss
     - 1.71 V
     - -10 C
     - low
   * - fast_passives_high
     - ff
     - 1.89 V
     - 85 C
     - high

2 Results
=========

The table gives each figure at each crossing. A figure outside its limit is
marked unmet. The two time constants are printed by the top_switch bench;
their rows are judged at tt, ss and ff in signoff/mdac.toml and are given
here without a row of the crossing configuration.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - slow_hot
     - fast_hot_low
     - fast_cold
     - slow_passives_low
     - fast_passives_high
   * - dc_gain (ota), dB
     - 80 or more
     - 84.5
     - 75.3 (unmet)
     - 94.8
     - 89.4
     - 90.1
   * - phase_margin (ota), deg
     - 60 or more
     - 85.0
     - 83.7
     - 84.3
     - 83.6
     - 85.5
   * - cm_phase_margin (ota), deg
     - 45 or more
     - 88.8
     - 88.9
     - 88.8
     - 88.6
     - 88.9
   * - boost_phase_margin (ota), deg
     - 45 or more
     - 56.8
     - 53.5
     - 51.7
     - 52.1
     - 56.7
   * - noise at 85 C (noise), uV rms
     - 200 or less
     - 149.7
     - 169.8
     - 169.0
     - 175.5
     - 145.3
   * - startup (bias), us
     - 10 or less
     - 0.196
     - 0.126
     - 0.113
     - 0.151
     - 0.168
   * - threshold_high (comparator, nominal), mV
     - within 40
     - -2.9
     - -3.4
     - -2.9
     - -6.9
     - -1.4
   * - threshold_low (comparator, nominal), mV
     - within 40
     - 3.1
     - 3.1
     - 2.9
     - 6.9
     - 1.1
   * - errors (gain, four conversions)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - nominal gain error (gain), %
     - within 0.1
     - -0.124 (unmet)
     - -0.019
     - -0.001
     - 0.020
     - -0.063
   * - output common mode (gain), mV
     - 10 or less
     - 16.4 (unmet)
     - 6.9
     - 5.0
     - 3.6
     - 9.3
   * - switch_stress (top_switch), V
     - 1.98 or less
     - 1.755
     - 1.756
     - 1.949
     - 1.801
     - 1.929
   * - switch_gate_body (top_switch), V
     - 0 or less
     - -0.27
     - -0.27
     - -0.09
     - -0.27
     - -0.09
   * - copy's time constant (top_switch), ns
     - 0.5 or less at the three corners
     - 0.421
     - 0.298
     - 0.268
     - 0.298
     - 0.373
   * - summing nodes' time constant (top_switch), ns
     - 1 or less at the three corners
     - 0.833
     - 0.573
     - 0.446
     - 0.573
     - 0.641

3 Open cases
============

Three cases miss a row at a crossing and are listed in signoff/pending.
doc/open_rows.rst gives the analysis and the attempts for each.

- At fast_hot_low the DC gain falls to 75.3 dB at the ends of the swing.
- At slow_hot the output common mode ends 16.4 mV from vcm.
- The nominal gain error of the four-conversion bench is -0.124% at
  slow_hot, and within 0.1% at the other four crossings (three of them
  missed it before the copy's bottom-plate switches were made flat). At
  slow_hot this stage's own settling is the cause: the amplifier's
  closed-loop bandwidth is lowest there, as at ss, where the own part is
  about -0.15% in the gain deck. It needs the amplifier redrawn with more
  current and headroom (doc/open_rows.rst, section 1, attempt 10). The
  0.1% belongs to the mismatch row at 3 sigma, so this is a design check
  of the crossing configuration rather than a limit of the specification.
  The stage bench has not been run at the crossings.
