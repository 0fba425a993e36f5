# Crossings

Written by sweeps/crossings.py from the run in `build/crossings` (`make crossings`: signoff sim sweeps/crossings.toml, schematic transistors), 2026-12-21 11:20 to 2026-12-21 11:20 UTC (0.1 minutes of wall time), exit status 0 (1 when a row is missed); benches refgate, crossings ss_cold.

Crossings: ss_cold = ss, 0.665 V, 0 C, kr = kc = 1.2; ff_hot_lowv = ff, 0.665 V, 105 C, kr = kc = 0.8; ss_rc_low = ss, 0.665 V, 105 C, kr = kc = 0.8; ff_rc_high = ff, 0.735 V, 0 C, kr = kc = 1.2; wire_k 1 throughout. Rows fmin, fmax and band_overlap are the specification's with its limits; the others are the blocks' budgets. A figure the run did not give is "not run".

| row | bench | limit | unit | ss_cold | ff_hot_lowv | ss_rc_low | ff_rc_high | least margin |
|---|---|---|---|---|---|---|---|---|
| fmin | range | at most 3.6 | GHz | not run | not run | not run | not run | not run |
| fmax | range | at least 4.4 | GHz | not run | not run | not run | not run | not run |
| band_overlap | range | at least 10 | % | not run | not run | not run | not run | not run |
| lsff_l_minus_h2 | range | -1 to 1 | ps | not run | not run | not run | not run | not run |
| div16_at_1p2_top | range | at least 1 |  | not run | not run | not run | not run | not run |
| refgate_skew | refgate | -2 to 2 | ps | 1.15 met | not run | not run | not run | +0.8502 at ss_cold (3 not run) |
| ldo_startup | ldo | at most 128 | ns | not run | not run | not run | not run | not run |
| ldo_psrr_10meg | ldo | at most -26 | dB | not run | not run | not run | not run | not run |
| ldo_line (reported) | ldo | no limit | %/% | not run | not run | not run | not run | no limit |
| ldo_vreg (reported) | ldo | no limit | V | not run | not run | not run | not run | no limit |
| pfd_t_rst | pfd | 20 to 30 | ps | not run | not run | not run | not run | not run |
| pfd_slope (reported) | pfd | no limit | ps/ps | not run | not run | not run | not run | no limit |
| pfd_trim_lsb (reported) | pfd | no limit | ps | not run | not run | not run | not run | no limit |
| pfd_window_asym (reported) | pfd | no limit | ps | not run | not run | not run | not run | no limit |
| cp_leak | cp | at most 20 | nA | not run | not run | not run | not run | not run |
| cp_mismatch | cp | at most 2 | % | not run | not run | not run | not run | not run |
| cp_preset_settle | cp | at most 3 | ns | not run | not run | not run | not run | not run |
| cp_icp_up (reported) | cp | no limit | uA | not run | not run | not run | not run | no limit |
| cmp_resolves | cmp | at least 1 |  | not run | not run | not run | not run | not run |
| cmp_offset_sigma | cmp | at most 2.5 | mV | not run | not run | not run | not run | not run |
| cmp_decide | cmp | at most 2000 | ps | not run | not run | not run | not run | not run |
| ocomb_edge | ocomb | at most 25 | ps | not run | not run | not run | not run | not run |
| ocomb_match | ocomb | at most 1 | ps | not run | not run | not run | not run | not run |
| ocomb_duty (reported) | ocomb | no limit | % | not run | not run | not run | not run | no limit |
| counters_arm | counters | at least 1 |  | not run | not run | not run | not run | not run |
| counters_hold | counters | at least 1 |  | not run | not run | not run | not run | not run |
| counters_div16_9g | counters | at least 1 |  | not run | not run | not run | not run | not run |
| counters_tspc_fmax (reported) | counters | no limit | GHz | not run | not run | not run | not run | no limit |

1 of 112 figures were run.

## Missed

- none

## Not run at the crossings

- spe, spe_mm: the static phase error path takes about an hour a corner; left out
- loop, model: the whole loop and the model's block runs are the sign-off's, not a block's shortest bench; left out
- ghalf: the line with an ideal 0.55 V vreg; bench range holds the line with its regulator
