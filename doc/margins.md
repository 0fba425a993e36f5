# Margins with every wire load doubled

Written by sweeps/margins.py from two runs. wire_k 1: `build/signoff/clockmult/spec/values.csv` of a whole `signoff run`, verdict FAIL in its report.json, written 2026-12-21 08:53 UTC. wire_k 2: the runs in `build/wires2x`, started 2026-12-21 11:17, ended 2026-12-21 11:19 (2 minutes of wall time).

Margin: distance to the limit on the passing side, in the row's unit and as a share of the limit; negative when missed. Move: margin at wire_k 2 less margin at wire_k 1. From: schematic = schematic transistors; model = the real-number model (bench model: parameters from block runs on schematic transistors at that corner and wire_k; bench logic: the committed parameter sets in tests/cases, which wire_k does not reach). Rows defined at wire_k 2 (`*_wire2x`) read wire_k 2 in both columns. A figure that a run did not give is "not run". A 0/1 row that holds shows a margin of 0.

| row | limit | unit | corner | wire_k 1 | margin | wire_k 2 | margin | move | from |
|---|---|---|---|---|---|---|---|---|---|
| fmin | at most 3.6 | GHz | tt | 2.052 | +1.548 (+43.0 %) | 1.869 † | +1.731 (+48.1 %) | +0.1827 | schematic |
| fmin | at most 3.6 | GHz | ss | 1.774 | +1.826 (+50.7 %) | 1.559 † | +2.041 (+56.7 %) | +0.2144 | schematic |
| fmin | at most 3.6 | GHz | ff | 2.237 | +1.363 (+37.9 %) | 2.108 † | +1.492 (+41.4 %) | +0.1291 | schematic |
| fmax | at least 4.4 | GHz | tt | 7.68 | +3.28 (+74.5 %) | 6.011 † | +1.611 (+36.6 %) | -1.669 | schematic |
| fmax | at least 4.4 | GHz | ss | 5.547 | +1.147 (+26.1 %) | 4.159 † | -0.2413 (-5.5 %) | -1.388 | schematic |
| fmax | at least 4.4 | GHz | ff | 10.53 | +6.133 (+139.4 %) | 8.67 † | +4.27 (+97.1 %) | -1.863 | schematic |
| band_overlap | at least 10 | % | tt | 28.48 | +18.48 (+184.8 %) | 40.71 † | +30.71 (+307.1 %) | +12.23 | schematic |
| band_overlap | at least 10 | % | ss | 40.6 | +30.6 (+306.0 %) | 52.56 † | +42.56 (+425.6 %) | +11.97 | schematic |
| band_overlap | at least 10 | % | ff | 6.477 | -3.523 (-35.2 %) | 19.02 † | +9.015 (+90.2 %) | +12.54 | schematic |
| fmin_wire2x | at most 3.6 | GHz | tt | 1.869 | +1.731 (+48.1 %) | 1.869 † | +1.731 (+48.1 %) | +0 | schematic |
| fmin_wire2x | at most 3.6 | GHz | ss | 1.559 | +2.041 (+56.7 %) | 1.559 † | +2.041 (+56.7 %) | +0 | schematic |
| fmin_wire2x | at most 3.6 | GHz | ff | 2.108 | +1.492 (+41.4 %) | 2.108 † | +1.492 (+41.4 %) | +0 | schematic |
| fmax_wire2x | at least 4.4 | GHz | tt | 6.011 | +1.611 (+36.6 %) | 6.011 † | +1.611 (+36.6 %) | +0 | schematic |
| fmax_wire2x | at least 4.4 | GHz | ss | 4.159 | -0.2413 (-5.5 %) | 4.159 † | -0.2413 (-5.5 %) | +0 | schematic |
| fmax_wire2x | at least 4.4 | GHz | ff | 8.67 | +4.27 (+97.1 %) | 8.67 † | +4.27 (+97.1 %) | +0 | schematic |
| band_overlap_wire2x | at least 10 | % | tt | 40.71 | +30.71 (+307.1 %) | 40.71 † | +30.71 (+307.1 %) | +0 | schematic |
| band_overlap_wire2x | at least 10 | % | ss | 52.56 | +42.56 (+425.6 %) | 52.56 † | +42.56 (+425.6 %) | +0 | schematic |
| band_overlap_wire2x | at least 10 | % | ff | 19.02 | +9.015 (+90.2 %) | 19.02 † | +9.015 (+90.2 %) | +0 | schematic |
| spe | at most 5 | ps | tt | 1.348 | +3.652 (+73.0 %) | not run | not run | - | schematic |
| spe | at most 5 | ps | ss | 1.818 | +3.182 (+63.6 %) | not run | not run | - | schematic |
| spe | at most 5 | ps | ff | 1.661 | +3.339 (+66.8 %) | not run | not run | - | schematic |
| offset (stretch) | no limit | ps | tt | -3.909 | no limit | not run | not run | no limit | schematic |
| offset (stretch) | no limit | ps | ss | -2.485 | no limit | not run | not run | no limit | schematic |
| offset (stretch) | no limit | ps | ff | -3.822 | no limit | not run | not run | no limit | schematic |
| spe_mismatch | at most 5 | ps | tt | 7.565 | -2.565 (-51.3 %) | not run | not run | - | schematic |
| offset_mismatch (stretch) | no limit | ps | tt | 4.416 | no limit | not run | not run | no limit | schematic |
| supply_jitter | at most 6 | ps | tt | 0.946 | +5.054 (+84.2 %) | not run | not run | - | model |
| supply_jitter | at most 6 | ps | ss | 1.556 | +4.444 (+74.1 %) | not run | not run | - | model |
| supply_jitter | at most 6 | ps | ff | 0.419 | +5.581 (+93.0 %) | not run | not run | - | model |
| rj | at most 4 | ps | tt | 1.172 | +2.828 (+70.7 %) | not run | not run | - | model |
| rj | at most 4 | ps | ss | 1.423 | +2.577 (+64.4 %) | not run | not run | - | model |
| rj | at most 4 | ps | ff | 1.052 | +2.948 (+73.7 %) | not run | not run | - | model |
| lock_time | at most 2 | us | tt | 1.75 | +0.25 (+12.5 %) | not run | not run | - | model |
| lock_time | at most 2 | us | ss | 1.759 | +0.2411 (+12.1 %) | not run | not run | - | model |
| lock_time | at most 2 | us | ff | 1.723 | +0.2767 (+13.8 %) | not run | not run | - | model |
| dj_per_duty (stretch) | no limit | ps/% | tt | 8.553 | no limit | not run | not run | no limit | model |
| dj_per_duty (stretch) | no limit | ps/% | ss | 6.51 | no limit | not run | not run | no limit | model |
| dj_per_duty (stretch) | no limit | ps/% | ff | 8.94 | no limit | not run | not run | no limit | model |
| area (stretch) | no limit | um2 | tt | 1.015e+05 | no limit | not run | not run | no limit | model |
| area (stretch) | no limit | um2 | ss | 1.015e+05 | no limit | not run | not run | no limit | model |
| area (stretch) | no limit | um2 | ff | 1.015e+05 | no limit | not run | not run | no limit | model |
| lock_tt | at least 1 |  | tt | 1 | +0 (+0.0 %) | not run | not run | - | schematic |
| lock | at least 1 |  | tt | 1 | +0 (+0.0 %) | not run | not run | - | schematic |
| lock | at least 1 |  | ss | 1 | +0 (+0.0 %) | not run | not run | - | schematic |
| lock | at least 1 |  | ff | 1 | +0 (+0.0 %) | not run | not run | - | schematic |
| dj | at most 10 | ps | tt | 4.826 | +5.174 (+51.7 %) | not run | not run | - | schematic |
| dj | at most 10 | ps | ss | 3.836 | +6.164 (+61.6 %) | not run | not run | - | schematic |
| dj | at most 10 | ps | ff | 4.515 | +5.485 (+54.8 %) | not run | not run | - | schematic |
| dj_stretch (stretch) | at most 7 | ps | tt | 4.826 | +2.174 (+31.1 %) | not run | not run | - | schematic |
| dj_stretch (stretch) | at most 7 | ps | ss | 3.836 | +3.164 (+45.2 %) | not run | not run | - | schematic |
| dj_stretch (stretch) | at most 7 | ps | ff | 4.515 | +2.485 (+35.5 %) | not run | not run | - | schematic |
| spur_fref | at most -28 | dBc | tt | -34.77 | +6.772 (+24.2 %) | not run | not run | - | schematic |
| spur_fref | at most -28 | dBc | ss | -31.7 | +3.699 (+13.2 %) | not run | not run | - | schematic |
| spur_fref | at most -28 | dBc | ff | -35.38 | +7.383 (+26.4 %) | not run | not run | - | schematic |
| spur_2fref | at most -28 | dBc | tt | -35.96 | +7.963 (+28.4 %) | not run | not run | - | schematic |
| spur_2fref | at most -28 | dBc | ss | -40.08 | +12.08 (+43.1 %) | not run | not run | - | schematic |
| spur_2fref | at most -28 | dBc | ff | -36.48 | +8.48 (+30.3 %) | not run | not run | - | schematic |
| spur_fref_stretch (stretch) | at most -31 | dBc | tt | -34.77 | +3.772 (+12.2 %) | not run | not run | - | schematic |
| spur_fref_stretch (stretch) | at most -31 | dBc | ss | -31.7 | +0.6988 (+2.3 %) | not run | not run | - | schematic |
| spur_fref_stretch (stretch) | at most -31 | dBc | ff | -35.38 | +4.383 (+14.1 %) | not run | not run | - | schematic |
| spur_2fref_stretch (stretch) | at most -31 | dBc | tt | -35.96 | +4.963 (+16.0 %) | not run | not run | - | schematic |
| spur_2fref_stretch (stretch) | at most -31 | dBc | ss | -40.08 | +9.077 (+29.3 %) | not run | not run | - | schematic |
| spur_2fref_stretch (stretch) | at most -31 | dBc | ff | -36.48 | +5.48 (+17.7 %) | not run | not run | - | schematic |
| power | at most 8 | mW | tt | 0.2181 | +7.782 (+97.3 %) | not run | not run | - | schematic |
| power | at most 8 | mW | ss | 0.1714 | +7.829 (+97.9 %) | not run | not run | - | schematic |
| power | at most 8 | mW | ff | 0.2891 | +7.711 (+96.4 %) | not run | not run | - | schematic |
| model_agreement | at most 20 | % | tt | 7.71 | +12.29 (+61.5 %) | not run | not run | - | schematic |
| model_agreement | at most 20 | % | ss | 13.09 | +6.907 (+34.5 %) | not run | not run | - | schematic |
| model_agreement | at most 20 | % | ff | 5.846 | +14.15 (+70.8 %) | not run | not run | - | schematic |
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

† the same bench figure at wire_k 2, given under another row or by the wire_k 1 run: band_overlap from the wire_k 1 run's band_overlap_wire2x; band_overlap_wire2x from the wire_k 1 run's band_overlap_wire2x; fmax from the wire_k 1 run's fmax_wire2x; fmax_wire2x from the wire_k 1 run's fmax_wire2x; fmin from the wire_k 1 run's fmin_wire2x; fmin_wire2x from the wire_k 1 run's fmin_wire2x.

## Least margin of each row over its corners

| row | wire_k 1 | wire_k 2 | move |
|---|---|---|---|
| fmin | +1.363 at ff | +1.492 at ff | +0.1291 |
| fmax | +1.147 at ss | -0.2413 at ss | -1.388 |
| band_overlap | -3.523 at ff | +9.015 at ff | +12.54 |
| fmin_wire2x | +1.492 at ff | +1.492 at ff | +0 |
| fmax_wire2x | -0.2413 at ss | -0.2413 at ss | +0 |
| band_overlap_wire2x | +9.015 at ff | +9.015 at ff | +0 |
| spe | +3.182 at ss | not run | - |
| spe_mismatch | -2.565 at tt | not run | - |
| supply_jitter | +4.444 at ss | not run | - |
| rj | +2.577 at ss | not run | - |
| lock_time | +0.2411 at ss | not run | - |
| lock_tt | +0 at tt | not run | - |
| lock | +0 at tt | not run | - |
| dj | +5.174 at tt | not run | - |
| dj_stretch (stretch) | +2.174 at tt | not run | - |
| spur_fref | +3.699 at ss | not run | - |
| spur_2fref | +7.963 at tt | not run | - |
| spur_fref_stretch (stretch) | +0.6988 at ss | not run | - |
| spur_2fref_stretch (stretch) | +4.963 at tt | not run | - |
| power | +7.711 at ff | not run | - |
| model_agreement | +6.907 at ss | not run | - |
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

## The wire_k 2 runs

signoff sim exits 1 when a row is unmet, so exit status 1 is not by itself a failed simulation; a figure missing from a run is "not run" above.

| run (bench.corner) | exit status | wall time |
|---|---|---|
| logic.tt | 0 | 2.0 min |
| range.tt | not run | - |
| range.ss | not run | - |
| range.ff | not run | - |
| spe.tt | not run | - |
| spe.ss | not run | - |
| spe.ff | not run | - |
| spe_mm.tt | not run | - |
| model.tt | not run | - |
| model.ss | not run | - |
| model.ff | not run | - |
| loop.tt | not run | - |
| loop.ss | not run | - |
| loop.ff | not run | - |
| flow.tt | not run | - |
