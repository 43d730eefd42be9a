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

The table gives every row at tt, ss and ff from one whole `signoff run signoff/mdac.toml` on this landing, which CI repeats. In the stage, gain, threshold, ota and noise benches the amplifier is the extracted drawn core (C-only extraction) and every other block is schematic; the comparator, phases, bias and vcmi benches are schematic alone. The 30-sample rows run at tt only. Rows marked (project) are the project's own, beside the specification's.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function_tt, function | 0 errors in 24 conversions | 0 | 0 | 0 | stage |
| residue_error | 0.2% of span | 0.035 | 0.132 | 0.065 | stage |
| power | 4 mW | 1.64 | | | stage |
| gain_mismatch (unmet, out of reach: doc/open_rows.rst) | -0.1 to 0.1%, 3 sigma band | -0.162 to -0.025 | | | gain, 30 samples |
| threshold_high | -40 to 40 mV, 3 sigma band | -23.6 to 16.6 | | | comparator, 30 samples |
| threshold_low | -40 to 40 mV, 3 sigma band | -18.0 to 29.1 | | | comparator, 30 samples |
| dc_gain | 80 dB or more | 91.2 | 91.6 | 82.2 | ota |
| phase_margin | 60 deg or more | 84.9 | 85.3 | 84.1 | ota |
| cm_phase_margin | 45 deg or more | 88.8 | 88.6 | 88.9 | ota |
| boost_phase_margin | 45 deg or more | 54.3 | 56.9 | 51.3 | ota |
| noise at 85 C (estimate from .noise) | 200 uV rms or less | 169.3 | 160.3 | 181.4 | noise |
| startup | 10 us or less | 0.029 | 0.051 | 0.014 | bias |
| area (reported only) | | 37193 um2 | | | drawn core |
| cm1_phase_margin (project) | 45 deg or more | 88.6 | 88.4 | 88.7 | ota |
| vcmi_phase_margin (project) | 45 deg or more | 91.1 | 94.6 | 90.9 | vcmi |
| output_cm (project) | 10 mV or less | 4.9 | 8.2 | 6.6 | stage |
| output_cm_reset (project) | 10 mV or less | 3.7 | 7.7 | 3.9 | gain |
| code_step (project) | 0.02% of span or less | 0.0042 | 0.0154 | 0.0029 | stage |
| next_lead (project) | 0.3 ns or more | 0.77 | 1.05 | 0.64 | stage |
| threshold_edge_function (project) | 0 | | 0 | 0 | threshold |
| threshold_edge_residue (project) | 0.2% of span | | 0.115 | 0.029 | threshold |
| ph1e_lead (project) | 0.3 ns or more | 0.54 | 0.73 | 0.45 | phases |
| phase_gap (project) | 0.5 ns or more | 0.86 | 1.24 | 0.66 | phases |
| phase_codes (project) | 0 | 0 | 0 | 0 | phases |

The drawn amplifier alone is signed off by `signoff run signoff/ota.toml`: DRC and LVS clean, and the phase margin of its extraction is 84.9, 85.3 and 84.1 degrees at tt, ss and ff. Its picture is doc/ota_layout.png, made by `make picture` (scripts/render_layout.py). The crossing runs are in doc/crossings.rst, the design review in doc/design_review.rst and the design failures in doc/failures.rst.

Every row not yet met, and every part not yet built, is listed in signoff/pending. For the rows that are out of reach in this architecture (gain_mismatch, and dc_gain and the output common mode at two crossings), doc/open_rows.rst gives the analysis and the three attempts made on each.

## Use

`make` builds the netlists, the logic and the drawn core and runs the stage at tt. `make test` runs the project's tests and `signoff run` on each configuration. `make crossings` runs the shortest bench of each block at the crossing corners, outside CI. They need the tools of this machine image: ngspice, xschem, Yosys, Magic, tclsh and the kit under PDK_ROOT.

`signoff` is a tool that the project needs. It judges every row against the locked limits in signoff/mdac.limits.toml and signoff/ota.limits.toml. Only a last line of SIGNOFF PASS is signed off.
