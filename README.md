# First-stage MDAC, SKY130

This IP is the first residue stage (1.5-bit MDAC, interstage gain 2) of a 10-bit, 20 MS/s pipelined converter for an implantable bioimpedance monitor, on SKY130 1.8 V devices. It holds a gain-boosted telescopic OTA with folded-cascode boosters, a switched-capacitor CMFB, two StrongARM comparators on a res_high_po ladder, a constant-gm bias with start-up, the cap_mim_m3_1 array with its switches, and kit-cell logic.

```
vinp,vinn --+--> mdac_array (Cs, Cf, switches) --> ota (gain-boosted) --+--> voutp,voutn --> next stage
            |          ^ DAC selects                ^ cmfb              |
            +--> comparator x2 <-- ladder <-- vrefp_lad,vrefn_lad      +-- cmfb <-+
                      | q, done
                      v
   ph1,ph2,rst_n --> mdac_logic (phases, code register, decoder) --> d1,d0
                  bias (constant-gm, start-up, vcmi) --> ota, array
```

## Results

The table gives the first-cut figures. Every figure comes from the schematic, run by `signoff sim signoff/mdac.toml BENCH --corner C`.

| Row | Figure | Corner | Run | Limit |
|---|---|---|---|---|
| function_tt | 0 errors in 24 conversions | tt | stage | 0 |
| residue_error | 0.0285% of span | tt | stage | 0.2% |
| power | 0.98 mW | tt | stage | 4 mW |
| startup | 0.32, 0.42, 0.23 us | tt, ss, ff | bias | 10 us |
| threshold_high | mean -3.5 mV, sigma 6.7 mV, 30 samples | tt | comparator | 40 mV |
| threshold_low | mean 5.5 mV, sigma 7.9 mV, 30 samples | tt | comparator | 40 mV |
| dc_gain | 72.7 dB (unmet) | tt | ota | 80 dB |
| phase_margin | 83.3 deg | tt | ota | 60 deg |
| cm_phase_margin | 85.2 deg | tt | ota | 45 deg |
| boost_phase_margin | 41.1 deg (unmet) | tt | ota | 45 deg |
| noise | 291 uV (unmet) | tt, 85 C | noise | 200 uV |

Every row not yet met, and every part not yet built, is listed in signoff/pending.

## Use

`make` builds the netlists and the logic and runs the stage at tt. `make test` runs the project's tests and `signoff run` on each configuration. Both need the tools of this machine image: ngspice, xschem, Yosys, tclsh and the kit under PDK_ROOT.

`signoff` is a tool that the project needs. It judges every row against the locked limits in signoff/mdac.limits.toml. Only a last line of SIGNOFF PASS is signed off.
