# Crossings

Written by sweeps/crossings.py from the run in `build/crossings` (`make crossings`: signoff sim sweeps/crossings.toml, schematic transistors), 2026-12-21 12:43 to 2026-12-21 13:20 UTC (36.4 minutes of wall time), exit status 1 (1 when a row is missed); benches refgate ldo pfd cp cmp ocomb counters range, crossings all.

Crossings: ss_cold = ss, 0.665 V, 0 C, kr = kc = 1.2; ff_hot_lowv = ff, 0.665 V, 105 C, kr = kc = 0.8; ss_rc_low = ss, 0.665 V, 105 C, kr = kc = 0.8; ff_rc_high = ff, 0.735 V, 0 C, kr = kc = 1.2; wire_k 1 throughout. Rows fmin, fmax and band_overlap are the specification's with its limits; the others are the blocks' budgets. A figure the run did not give is "not run".

| row | bench | limit | unit | ss_cold | ff_hot_lowv | ss_rc_low | ff_rc_high | least margin |
|---|---|---|---|---|---|---|---|---|
| fmin | range | at most 3.6 | GHz | 2.482 met | 2.833 met | 2.578 met | 3.045 met | +0.5552 at ff_rc_high |
| fmax | range | at least 4.4 | GHz | 6.766 met | 10.38 met | 7.485 met | 11.31 met | +2.366 at ss_cold |
| band_overlap | range | at least 10 | % | 53.13 met | 23.43 met | 41.96 met | 29.41 met | +13.43 at ff_hot_lowv |
| lsff_l_minus_h2 | range | -1 to 1 | ps | 0.521 met | 0.318 met | 0.475 met | 0.296 met | +0.479 at ss_cold |
| div16_at_1p2_top | range | at least 1 |  | 1 met | 1 met | 1 met | 1 met | +0 at ss_cold |
| refgate_skew | refgate | -2 to 2 | ps | 1.15 met | -1.019 met | -0.7747 met | 0.1851 met | +0.8502 at ss_cold |
| ldo_startup | ldo | at most 128 | ns | 64.69 met | 37.43 met | 57.23 met | 37.18 met | +63.31 at ss_cold |
| ldo_psrr_10meg | ldo | at most -26 | dB | -52.85 met | -47.72 met | -47.6 met | -52.24 met | +21.6 at ss_rc_low |
| ldo_line (reported) | ldo | no limit | %/% | 1.005 reported | 1.002 reported | 1.01 reported | 1.001 reported | no limit |
| ldo_vreg (reported) | ldo | no limit | V | 0.5248 reported | 0.5304 reported | 0.5293 reported | 0.5807 reported | no limit |
| pfd_t_rst | pfd | 20 to 30 | ps | 38.21 missed | 26.12 met | 35.86 missed | 24.45 met | -8.211 at ss_cold |
| pfd_slope (reported) | pfd | no limit | ps/ps | 1.015 reported | 1.012 reported | 1.017 reported | 1.013 reported | no limit |
| pfd_trim_lsb (reported) | pfd | no limit | ps | 1.032 reported | 1.131 reported | 1.059 reported | 1.114 reported | no limit |
| pfd_window_asym (reported) | pfd | no limit | ps | 0 reported | 0 reported | 0 reported | 0 reported | no limit |
| cp_leak | cp | at most 20 | nA | 0.02413 met | 4.596 met | 0.4999 met | 0.04022 met | +15.4 at ff_hot_lowv |
| cp_mismatch | cp | at most 2 | % | 0.1688 met | 0.2667 met | 0.1919 met | 0.4195 met | +1.58 at ff_rc_high |
| cp_preset_settle | cp | at most 3 | ns | 2.356 met | 1.302 met | 1.345 met | 4.979 missed | -1.979 at ff_rc_high |
| cp_icp_up (reported) | cp | no limit | uA | 42.54 reported | 55.42 reported | 61.01 reported | 39.9 reported | no limit |
| cmp_resolves | cmp | at least 1 |  | 1 met | 0 missed | 1 met | 1 met | -1 at ff_hot_lowv |
| cmp_offset_sigma | cmp | at most 2.5 | mV | 2.062 met | 2.587 missed | 2.395 met | 2.023 met | -0.08693 at ff_hot_lowv |
| cmp_decide | cmp | at most 2000 | ps | 242.1 met | 173.4 met | 217.4 met | 173.1 met | +1758 at ss_cold |
| ocomb_edge | ocomb | at most 25 | ps | 6.156 met | 5.259 met | 6.964 met | 4.565 met | +18.04 at ss_rc_low |
| ocomb_match | ocomb | at most 1 | ps | 1.292e-08 met | 8.244e-09 met | 8.895e-09 met | 6.071e-09 met | +1 at ss_cold |
| ocomb_duty (reported) | ocomb | no limit | % | 50.36 reported | 50.48 reported | 50.66 reported | 49.74 reported | no limit |
| counters_arm | counters | at least 1 |  | 1 met | 1 met | 1 met | 1 met | +0 at ss_cold |
| counters_hold | counters | at least 1 |  | 1 met | 1 met | 1 met | 1 met | +0 at ss_cold |
| counters_div16_9g | counters | at least 1 |  | 1 met | 1 met | 1 met | 1 met | +0 at ss_cold |
| counters_tspc_fmax (reported) | counters | no limit | GHz | 30 reported | 40 reported | 30 reported | 40 reported | no limit |

112 of 112 figures were run.

## Missed

- pfd_t_rst at ss_cold: 38.21 ps (20 to 30)
- pfd_t_rst at ss_rc_low: 35.86 ps (20 to 30)
- cp_preset_settle at ff_rc_high: 4.979 ns (at most 3)
- cmp_resolves at ff_hot_lowv: 0  (at least 1)
- cmp_offset_sigma at ff_hot_lowv: 2.587 mV (at most 2.5)

## Not run at the crossings

- spe, spe_mm: the static phase error path takes about an hour a corner; left out
- loop, model: the whole loop and the model's block runs are the sign-off's, not a block's shortest bench; left out
- ghalf: the line with an ideal 0.55 V vreg; bench range holds the line with its regulator
