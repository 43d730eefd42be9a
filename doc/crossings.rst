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
commit 770fa51: the amplifier redrawn for both modes, with NMOS cascodes of
80 um, the NMOS boosters' mirrors of 12 um and the slow mode's switched
capacitors on gna and gnb. Both modes' amplifier and bias benches, the
slow noise bench and the gain bench are run, besides the comparator, bias
and top_switch benches.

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
here without a row of the crossing configuration. The dc_gain figures come
from the ota bench's sweep in 1 uV steps; the run before it, with 10 uV
steps, read 78.19 dB at fast_hot_low on the core before its NMOS boosters
were widened.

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
     - 89.8
     - 80.8
     - 96.0
     - 92.7
     - 91.5
   * - phase_margin (ota), deg
     - 60 or more
     - 84.1
     - 80.1
     - 81.6
     - 81.6
     - 83.9
   * - cm_phase_margin (ota), deg
     - 45 or more
     - 88.6
     - 88.8
     - 88.7
     - 88.5
     - 88.8
   * - boost_phase_margin (ota), deg
     - 45 or more
     - 48.0
     - 50.2
     - 48.1
     - 48.0
     - 48.5
   * - beta_gbw (ota), MHz
     - 90 or more
     - 98.9
     - 158.2
     - 173.6
     - 161.8
     - 105.7
   * - booster_speed (ota)
     - 1.5 or more
     - 1.66
     - 1.14 (unmet)
     - 1.30 (unmet)
     - 1.47 (unmet)
     - 1.52
   * - noise at 85 C (noise), uV rms
     - 200 or less
     - 159.9
     - 183.4
     - 182.7
     - no value (188.0, void)
     - 155.4
   * - startup (bias), us
     - 10 or less
     - 0.308
     - 0.202
     - 0.163
     - 0.257
     - 0.223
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
   * - gain_error (gain, nominal), %
     - within 0.1
     - 0.008
     - -0.009
     - 0.002
     - 0.040
     - -0.000
   * - output_cm (gain), mV
     - 10 or less
     - 16.4 (unmet)
     - 6.2
     - 2.8
     - 3.3
     - 10.7 (unmet)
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
     - 0.834
     - 0.573
     - 0.446
     - 0.574
     - 0.641
   * - slow_dc_gain (ota_slow), dB
     - 80 or more
     - 92.9
     - 90.6
     - 97.0
     - 95.7
     - 91.7
   * - slow_phase_margin (ota_slow), deg
     - 60 or more
     - 87.1
     - 86.2
     - 86.4
     - 86.2
     - 87.2
   * - slow_boost_phase_margin (ota_slow), deg
     - 45 or more
     - 58.5
     - 52.4
     - 51.4
     - 54.6
     - 53.1
   * - slow_cm_phase_margin (ota_slow), deg
     - 45 or more
     - 87.0
     - 86.3
     - 86.6
     - 86.9
     - 86.5
   * - slow_headroom (ota_slow_levels), V
     - 0 or more
     - 0.0094
     - 0.0100
     - 0.0087
     - 0.0100
     - 0.0098
   * - slow_noise (noise_slow at 85 C), uV rms
     - 200 or less
     - 145.1
     - 165.4
     - 165.5
     - 167.8
     - 143.4
   * - slow_vcmi_phase_margin (vcmi_slow), deg
     - 45 or more
     - 90.5
     - 90.4
     - 90.3
     - 90.3
     - 90.5
   * - slow_startup (bias_slow), us
     - 100 or less
     - 17.0
     - 11.0
     - 14.6
     - 15.2
     - 16.6
   * - slow_sink_ratio (bias_slow)
     - 10 or more
     - 26.3
     - 30.2
     - 30.5
     - 48.6
     - 16.4
   * - slow_bias_ratio (bias_slow)
     - 0.8 to 1.2
     - 1.018
     - 1.020
     - 1.018
     - 1.008
     - 1.027

3 Open cases
============

Three cases miss at a crossing and are listed in signoff/pending.
doc/open_rows.rst gives the analysis and the attempts for each.

- The output common mode ends 16.4 mV from vcm at slow_hot and 10.7 mV at
  fast_passives_high. Most of it is the bench's start-up: reset is
  released at 100 ns while vcmi is still 16.5 mV (slow_hot) and 10 mV
  (fast_passives_high) from its final value, and the CMFB then closes only
  a fifth of the error each period (doc/open_rows.rst, section 4).
- The noise bench voids at slow_passives_low with 85 C, because the
  amplifier's output common mode in that bench is 6.7 mV from vcm, past
  the bench's own 5 mV check. The input-referred estimate it printed is
  188 uV rms. The replica's static error is largest there (section 4).
- booster_speed misses at fast_hot_low, fast_cold and slow_passives_low,
  as at ff (section 5).

The nominal gain error is within 0.04% at every crossing, and the DC gain
at fast_hot_low, which missed before the NMOS boosters were widened, is
80.8 dB. The stage bench has not been run at the crossings.
