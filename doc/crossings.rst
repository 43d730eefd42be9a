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
this landing (top-plate switches of 16 um and no equalising switch; the
drawn core with its output trunks clear of the inputs). Only the gain
bench's figures moved from the run before, which had the equalising switch.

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
marked unmet.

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
     - 84.4
     - 83.7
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
     - 160.3
     - 182.3
     - 181.4
     - 188.1
     - 155.8
   * - startup (bias), us
     - 10 or less
     - 0.044
     - 0.028
     - 0.018
     - 0.039
     - 0.026
   * - threshold_high (comparator, nominal), mV
     - within 40
     - -2.9
     - -3.4
     - -2.9
     - -6.9
     - -1.6
   * - threshold_low (comparator, nominal), mV
     - within 40
     - 2.9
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
     - -0.155 (unmet)
     - -0.065
     - -0.218 (unmet)
     - 0.074
     - -0.150 (unmet)
   * - output common mode (gain), mV
     - 10 or less
     - 15.9 (unmet)
     - 3.0
     - 4.0
     - 0.6
     - 9.8

3 Open cases
============

Three cases miss a row at a crossing and are listed in signoff/pending.
doc/open_rows.rst gives the analysis and the attempts for each.

- At fast_hot_low the DC gain falls to 75.3 dB at the ends of the swing.
- At slow_hot the output common mode ends 15.9 mV from vcm.
- The nominal gain error of the four-conversion bench exceeds 0.1% at three
  crossings, worst -0.218% at fast_cold. The 0.1% belongs to the mismatch
  row at 3 sigma, so this is a design check of the crossing configuration
  rather than a limit of the specification. The stage bench has not been
  run at the crossings.
