# Margins with every wire load doubled

Written by sweeps/margins.py from two runs. wire_k 1: `build/signoff/clockmult/spec/values.csv` of a whole `signoff run`, verdict OPEN in its report.json, written 2026-12-21 14:48 UTC. wire_k 2: the runs in `build/wires2x`, started 2026-12-21 11:28, ended 2026-12-21 13:05 (97 minutes of wall time).

Margin: distance to the limit on the passing side, in the row's unit and as a share of the limit; negative when missed. Move: margin at wire_k 2 less margin at wire_k 1. From: schematic = schematic transistors; model = the real-number model (bench model: parameters from block runs on schematic transistors at that corner and wire_k; bench logic: the committed parameter sets in tests/cases, which wire_k does not reach). Rows defined at wire_k 2 (`*_wire2x`) read wire_k 2 in both columns. A figure that a run did not give is "not run". A 0/1 row that holds shows a margin of 0.

| row | limit | unit | corner | wire_k 1 | margin | wire_k 2 | margin | move | from |
|---|---|---|---|---|---|---|---|---|---|
| fmin | at most 3.6 | GHz | tt | 2.863 | +0.7373 (+20.5 %) | 2.625 | +0.9753 (+27.1 %) | +0.238 | schematic |
| fmin | at most 3.6 | GHz | ss | 2.463 | +1.137 (+31.6 %) | 2.185 | +1.415 (+39.3 %) | +0.2783 | schematic |
| fmin | at most 3.6 | GHz | ff | 3.135 | +0.465 (+12.9 %) | 2.965 | +0.6346 (+17.6 %) | +0.1696 | schematic |
| fmax | at least 4.4 | GHz | tt | 9.202 | +4.802 (+109.1 %) | 7.449 | +3.049 (+69.3 %) | -1.753 | schematic |
| fmax | at least 4.4 | GHz | ss | 6.745 | +2.345 (+53.3 %) | 5.248 | +0.8476 (+19.3 %) | -1.498 | schematic |
| fmax | at least 4.4 | GHz | ff | 12.34 | +7.941 (+180.5 %) | 10.47 | +6.069 (+137.9 %) | -1.873 | schematic |
| band_overlap | at least 10 | % | tt | 38.52 | +28.52 (+285.2 %) | 44.6 | +34.6 (+346.0 %) | +6.08 | schematic |
| band_overlap | at least 10 | % | ss | 45.14 | +35.14 (+351.4 %) | 52.14 | +42.14 (+421.4 %) | +6.997 | schematic |
| band_overlap | at least 10 | % | ff | 24.91 | +14.91 (+149.1 %) | 32.49 | +22.49 (+224.9 %) | +7.575 | schematic |
| fmin_wire2x | at most 3.6 | GHz | tt | 2.625 | +0.9753 (+27.1 %) | 2.625 | +0.9753 (+27.1 %) | +0 | schematic |
| fmin_wire2x | at most 3.6 | GHz | ss | 2.185 | +1.415 (+39.3 %) | 2.185 | +1.415 (+39.3 %) | +0 | schematic |
| fmin_wire2x | at most 3.6 | GHz | ff | 2.965 | +0.6346 (+17.6 %) | 2.965 | +0.6346 (+17.6 %) | +0 | schematic |
| fmax_wire2x | at least 4.4 | GHz | tt | 7.449 | +3.049 (+69.3 %) | 7.449 | +3.049 (+69.3 %) | +0 | schematic |
| fmax_wire2x | at least 4.4 | GHz | ss | 5.248 | +0.8476 (+19.3 %) | 5.248 | +0.8476 (+19.3 %) | +0 | schematic |
| fmax_wire2x | at least 4.4 | GHz | ff | 10.47 | +6.069 (+137.9 %) | 10.47 | +6.069 (+137.9 %) | +0 | schematic |
| band_overlap_wire2x | at least 10 | % | tt | 44.6 | +34.6 (+346.0 %) | 44.6 | +34.6 (+346.0 %) | +0 | schematic |
| band_overlap_wire2x | at least 10 | % | ss | 52.14 | +42.14 (+421.4 %) | 52.14 | +42.14 (+421.4 %) | +0 | schematic |
| band_overlap_wire2x | at least 10 | % | ff | 32.49 | +22.49 (+224.9 %) | 32.49 | +22.49 (+224.9 %) | +0 | schematic |
| spe | at most 5 | ps | tt | 1.709 | +3.291 (+65.8 %) | 1.372 | +3.628 (+72.6 %) | +0.337 | schematic |
| spe | at most 5 | ps | ss | 2.472 | +2.528 (+50.6 %) | 3.275 | +1.725 (+34.5 %) | -0.803 | schematic |
| spe | at most 5 | ps | ff | 1.896 | +3.104 (+62.1 %) | 2.467 | +2.533 (+50.7 %) | -0.5709 | schematic |
| offset (stretch) | no limit | ps | tt | -3.559 | no limit | -5.871 | no limit | no limit | schematic |
| offset (stretch) | no limit | ps | ss | -1.806 | no limit | -5.141 | no limit | no limit | schematic |
| offset (stretch) | no limit | ps | ff | -3.559 | no limit | -5.217 | no limit | no limit | schematic |
| spe_mismatch | at most 5 | ps | tt | 7.261 | -2.261 (-45.2 %) | 7.542 | -2.542 (-50.8 %) | -0.2811 | schematic |
| offset_mismatch (stretch) | no limit | ps | tt | 4.848 | no limit | 5.816 | no limit | no limit | schematic |
| supply_jitter | at most 6 | ps | tt | 0.919 | +5.081 (+84.7 %) | 1.226 | +4.774 (+79.6 %) | -0.307 | model |
| supply_jitter | at most 6 | ps | ss | 1.53 | +4.47 (+74.5 %) | 2.125 | +3.875 (+64.6 %) | -0.595 | model |
| supply_jitter | at most 6 | ps | ff | 0.418 | +5.582 (+93.0 %) | 0.612 | +5.388 (+89.8 %) | -0.194 | model |
| rj | at most 4 | ps | tt | 0.9476 | +3.052 (+76.3 %) | 0.9059 | +3.094 (+77.4 %) | +0.04167 | model |
| rj | at most 4 | ps | ss | 1.149 | +2.851 (+71.3 %) | 1.029 | +2.971 (+74.3 %) | +0.1202 | model |
| rj | at most 4 | ps | ff | 0.7855 | +3.214 (+80.4 %) | 0.7971 | +3.203 (+80.1 %) | -0.01158 | model |
| lock_time | at most 2 | us | tt | 1.737 | +0.2633 (+13.2 %) | 1.746 | +0.2544 (+12.7 %) | -0.00889 | model |
| lock_time | at most 2 | us | ss | 1.732 | +0.2678 (+13.4 %) | 1.763 | +0.2367 (+11.8 %) | -0.03111 | model |
| lock_time | at most 2 | us | ff | 1.91 | +0.09 (+4.5 %) | 1.906 | +0.09444 (+4.7 %) | +0.00444 | model |
| dj_per_duty (stretch) | no limit | ps/% | tt | 9.082 | no limit | 8.072 | no limit | no limit | model |
| dj_per_duty (stretch) | no limit | ps/% | ss | 7.248 | no limit | 5.127 | no limit | no limit | model |
| dj_per_duty (stretch) | no limit | ps/% | ff | 8.795 | no limit | 8.745 | no limit | no limit | model |
| area (stretch) | no limit | um2 | tt | 1.015e+05 | no limit | 1.015e+05 | no limit | no limit | model |
| area (stretch) | no limit | um2 | ss | 1.015e+05 | no limit | 1.015e+05 | no limit | no limit | model |
| area (stretch) | no limit | um2 | ff | 1.015e+05 | no limit | 1.015e+05 | no limit | no limit | model |
| lock_tt | at least 1 |  | tt | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 | schematic |
| lock | at least 1 |  | tt | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 | schematic |
| lock | at least 1 |  | ss | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 | schematic |
| lock | at least 1 |  | ff | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 | schematic |
| dj | at most 10 | ps | tt | 4.633 | +5.367 (+53.7 %) | 7.436 | +2.564 (+25.6 %) | -2.803 | schematic |
| dj | at most 10 | ps | ss | 3.608 | +6.392 (+63.9 %) | 7.873 | +2.127 (+21.3 %) | -4.266 | schematic |
| dj | at most 10 | ps | ff | 4.132 | +5.868 (+58.7 %) | 6.102 | +3.898 (+39.0 %) | -1.97 | schematic |
| dj_stretch (stretch) | at most 7 | ps | tt | 4.633 | +2.367 (+33.8 %) | 7.436 | -0.436 (-6.2 %) | -2.803 | schematic |
| dj_stretch (stretch) | at most 7 | ps | ss | 3.608 | +3.392 (+48.5 %) | 7.873 | -0.8734 (-12.5 %) | -4.266 | schematic |
| dj_stretch (stretch) | at most 7 | ps | ff | 4.132 | +2.868 (+41.0 %) | 6.102 | +0.8975 (+12.8 %) | -1.97 | schematic |
| spur_fref | at most -28 | dBc | tt | -34.83 | +6.825 (+24.4 %) | -31.86 | +3.856 (+13.8 %) | -2.969 | schematic |
| spur_fref | at most -28 | dBc | ss | -31.6 | +3.599 (+12.9 %) | -27.9 | -0.0959 (-0.3 %) | -3.695 | schematic |
| spur_fref | at most -28 | dBc | ff | -34.96 | +6.962 (+24.9 %) | -33.45 | +5.453 (+19.5 %) | -1.509 | schematic |
| spur_2fref | at most -28 | dBc | tt | -36.16 | +8.156 (+29.1 %) | -31.72 | +3.718 (+13.3 %) | -4.438 | schematic |
| spur_2fref | at most -28 | dBc | ss | -41.15 | +13.15 (+47.0 %) | -32.54 | +4.54 (+16.2 %) | -8.607 | schematic |
| spur_2fref | at most -28 | dBc | ff | -37.11 | +9.109 (+32.5 %) | -33.33 | +5.329 (+19.0 %) | -3.78 | schematic |
| spur_fref_stretch (stretch) | at most -31 | dBc | tt | -34.83 | +3.825 (+12.3 %) | -31.86 | +0.856 (+2.8 %) | -2.969 | schematic |
| spur_fref_stretch (stretch) | at most -31 | dBc | ss | -31.6 | +0.5991 (+1.9 %) | -27.9 | -3.096 (-10.0 %) | -3.695 | schematic |
| spur_fref_stretch (stretch) | at most -31 | dBc | ff | -34.96 | +3.962 (+12.8 %) | -33.45 | +2.453 (+7.9 %) | -1.509 | schematic |
| spur_2fref_stretch (stretch) | at most -31 | dBc | tt | -36.16 | +5.156 (+16.6 %) | -31.72 | +0.7179 (+2.3 %) | -4.438 | schematic |
| spur_2fref_stretch (stretch) | at most -31 | dBc | ss | -41.15 | +10.15 (+32.7 %) | -32.54 | +1.54 (+5.0 %) | -8.607 | schematic |
| spur_2fref_stretch (stretch) | at most -31 | dBc | ff | -37.11 | +6.109 (+19.7 %) | -33.33 | +2.329 (+7.5 %) | -3.78 | schematic |
| power | at most 8 | mW | tt | 0.2369 | +7.763 (+97.0 %) | 0.2545 | +7.746 (+96.8 %) | -0.0176 | schematic |
| power | at most 8 | mW | ss | 0.1825 | +7.817 (+97.7 %) | 0.2031 | +7.797 (+97.5 %) | -0.02057 | schematic |
| power | at most 8 | mW | ff | 0.326 | +7.674 (+95.9 %) | 0.3387 | +7.661 (+95.8 %) | -0.01274 | schematic |
| model_agreement | at most 20 | % | tt | 8.143 | +11.86 (+59.3 %) | 6.895 | +13.1 (+65.5 %) | +1.247 | schematic |
| model_agreement | at most 20 | % | ss | 9.67 | +10.33 (+51.7 %) | 8.369 | +11.63 (+58.2 %) | +1.301 | schematic |
| model_agreement | at most 20 | % | ff | 15.14 | +4.857 (+24.3 %) | 7.368 | +12.63 (+63.2 %) | +7.775 | schematic |
| logic_failures | at most 0 |  | tt | 0 | +0 (limit 0) | 0 | +0 (limit 0) | +0 | model |
| logic_cases | at least 10 |  | tt | 51 | +41 (+410.0 %) | 51 | +41 (+410.0 %) | +0 | model |
| logic_calfail | at least 1 |  | tt | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 | model |
| logic_reset_x | at most 0 |  | tt | 0 | +0 (limit 0) | 0 | +0 (limit 0) | +0 | model |
| flow_setup_slow | at least 0 | ns | tt | not run | not run | not run | not run | - | - |
| flow_hold_slow | at least 0 | ns | tt | not run | not run | not run | not run | - | - |
| flow_setup_fast | at least 0 | ns | tt | not run | not run | not run | not run | - | - |
| flow_hold_fast | at least 0 | ns | tt | not run | not run | not run | not run | - | - |
| flow_derate | at least 5 | % | tt | not run | not run | not run | not run | - | - |
| flow_violations | at most 0 |  | tt | not run | not run | not run | not run | - | - |
| band_drift | at least 6 | % | tt | 13.7 | +7.701 (+128.3 %) | 9.349 | +3.349 (+55.8 %) | -4.352 | schematic |
| band_drift | at least 6 | % | ss | 12.47 | +6.473 (+107.9 %) | 10.09 | +4.091 (+68.2 %) | -2.382 | schematic |
| band_drift | at least 6 | % | ff | 9.282 | +3.282 (+54.7 %) | 13.2 | +7.198 (+120.0 %) | +3.916 | schematic |

## Least margin of each row over its corners

| row | wire_k 1 | wire_k 2 | move |
|---|---|---|---|
| fmin | +0.465 at ff | +0.6346 at ff | +0.1696 |
| fmax | +2.345 at ss | +0.8476 at ss | -1.498 |
| band_overlap | +14.91 at ff | +22.49 at ff | +7.575 |
| fmin_wire2x | +0.6346 at ff | +0.6346 at ff | +0 |
| fmax_wire2x | +0.8476 at ss | +0.8476 at ss | +0 |
| band_overlap_wire2x | +22.49 at ff | +22.49 at ff | +0 |
| spe | +2.528 at ss | +1.725 at ss | -0.803 |
| spe_mismatch | -2.261 at tt | -2.542 at tt | -0.2811 |
| supply_jitter | +4.47 at ss | +3.875 at ss | -0.595 |
| rj | +2.851 at ss | +2.971 at ss | +0.1202 |
| lock_time | +0.09 at ff | +0.09444 at ff | +0.00444 |
| lock_tt | +0 at tt | +0 at tt | +0 |
| lock | +0 at tt | +0 at tt | +0 |
| dj | +5.367 at tt | +2.127 at ss | -3.24 |
| dj_stretch (stretch) | +2.367 at tt | -0.8734 at ss | -3.24 |
| spur_fref | +3.599 at ss | -0.0959 at ss | -3.695 |
| spur_2fref | +8.156 at tt | +3.718 at tt | -4.438 |
| spur_fref_stretch (stretch) | +0.5991 at ss | -3.096 at ss | -3.695 |
| spur_2fref_stretch (stretch) | +5.156 at tt | +0.7179 at tt | -4.438 |
| power | +7.674 at ff | +7.661 at ff | -0.01274 |
| model_agreement | +4.857 at ff | +11.63 at ss | +6.775 |
| logic_failures | +0 at tt | +0 at tt | +0 |
| logic_cases | +41 at tt | +41 at tt | +0 |
| logic_calfail | +0 at tt | +0 at tt | +0 |
| logic_reset_x | +0 at tt | +0 at tt | +0 |
| flow_setup_slow | not run | not run | - |
| flow_hold_slow | not run | not run | - |
| flow_setup_fast | not run | not run | - |
| flow_hold_fast | not run | not run | - |
| flow_derate | not run | not run | - |
| flow_violations | not run | not run | - |
| band_drift | +3.282 at ff | +3.349 at tt | +0.0672 |

## The wire_k 2 runs

signoff sim exits 1 when a row is unmet, so exit status 1 is not by itself a failed simulation; a figure missing from a run is "not run" above.

| run (bench.corner) | exit status | wall time |
|---|---|---|
| logic.tt | 0 | 1.8 min |
| loop.ff | 0 | 69.6 min |
| loop.ss | 1 | 97.2 min |
| loop.tt | 0 | 74.3 min |
| model.ff | 0 | 6.3 min |
| model.ss | 0 | 6.7 min |
| model.tt | 0 | 7.2 min |
| range.ff | 0 | 10.0 min |
| range.ss | 0 | 10.3 min |
| range.tt | 0 | 10.2 min |
| spe.ff | 0 | 3.2 min |
| spe.ss | 0 | 3.8 min |
| spe.tt | 0 | 3.8 min |
| spe_mm.tt | 1 | 25.9 min |
| flow.tt | not run | - |
