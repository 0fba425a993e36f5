# Review table

One row per finding of the plan's design review (R1-R15) and per case of the second review
of the plan (C1, C2), with the run or test that answers it and its state. States: **answered**
(the named run shows it), **partly** (what is built shows part; the rest is named),
**open** (not built yet; the pending list holds it). All figures are from schematic
transistors unless a row says otherwise; the bench and corner are named.

| # | finding | answered by | state |
|---|---|---|---|
| R1 | level-up on the feedback side only | both pfd sides carry the same path: flip-flop pin -> lvlup (identical cells) -> pfd input, the ref side with a replica of the arming counter's clock load (spice/clockmult.spice); the loop run prints the mean e of each half at the flip-flop pins (bench loop: -2.50 and -2.80 ps at tt, -4.78 and -4.81 ps at ff, trims at code 16, untrimmed). The cal mux sits inside the pfd after the level-ups, so the trim will not null their mismatch; the spe bench at the pins is not built. | partly |
| R2 | start latency L - T/2 not seen by the loops | the g and a inputs of the AND are matched split stacks, g buffered into vreg by a copy of a's driver (cells/lsff); bench range prints l_minus_half_ps at each corner: -1.03 ps tt, -1.09 ps ss, -1.17 ps ff (-0.10 to -1.35 ps with doubled wires), against the 1 ps budget | answered; 0.03-0.35 ps over the budget |
| R3 | band plan misses the corners | bench range rows fmin/fmax/band_overlap, plain and with wire_k = 2 | partly: every range row met at tt, ss and ff, plain and with doubled wires, but band_overlap at ff (7.9 %, pending) |
| R4 | band search lands on one side | the band search logic is not built (pending); the loop bench keeps the band nearest 16x at vmid, as the plan's search would | open |
| R5 | a fully starved line makes K too large | dstage starves only part of the current (a fixed foot at vreg); bench range prints g and K per band | partly: K 0.13-0.72 over bands and corners (range), above 0.5 in the slowest bands; in the bands that reach 4 GHz 0.23-0.40; the loop run at tt settles at about 0.35 a cycle (doc/lock_tt.png) |
| R6 | 34 dB PSRR not credible | ldo: pass gate held to vdd by the mirror; bench ldo prints psrr_10meg_db; the model row supply_jitter is not built | partly |
| R7 | lower trim can't run during the band search | the trim logic is not built | open |
| R8 | stale PFD and counter state at the mode change | preset + frun (rstp) hold both arming counters and both pfds in reset; after release, clr holds until the half's own g rise (spice/edgecnt.spice); bench counters prints hold_ok | answered (bench counters, tt and ss) |
| R9 | rippling arming counter arms late | Johnson counter of tspc flops all clocked by lvlup(a); arm = its 7th state, so the 8th rise comes a whole period after arm's trigger; bench counters prints arm_latency_ps (tt 20.6, ss 30.3); bench range prints it in the product's loading (tt 24.1, ss 36.6, ss with doubled wires 52.0 ps, against T/4 = 57 ps at 4.4 GHz); the loop run prints 16 edges per reference cycle | answered (range at all three corners; 16 edges a cycle in the loop at tt and ff) |
| R10 | CI run time of the whole loop | measured: the whole loop deck (about 700 transistors and the kit's buffers) ran 20 cycles in 949 s at tt and 998 s at ff with abstol 1e-10 (over an hour for 18 cycles without it); bench loop_cost times a 2-cycle run. Under 30 minutes a corner, so the whole run on transistors stands (bench loop); the two-run path is written as bench loop_two_run for a corner that needs it (not yet run whole). The wall time is printed (wall_s) and in the README | answered at tt |
| R11 | a stopped reference freezes the logic | the watchdog is in the logic, not built | open |
| R12 | prescaler must count every band | bench range drives div16 at 1.2 times the fastest band's top and prints div16_ok | partly: 1 at tt and ss (and ff with doubled wires); 0 at ff, where the top is 11.2 GHz (pending) |
| R13 | comparator offset | cmp: input pair 24 fins at L = 500 nm, sigma computed from each device's sensitivity: 2.10 mV (bench cmp, tt) | answered at tt |
| R14 | lower window flags change on the sampling edge | the pfd's late/early change only during the later edge's pulse and hold for the whole reference period (bench pfd, tt); the lock detector that resamples them is not built | partly |
| R15 | spur formula optimistic | spurs are computed from the run's edge sequence (benches/measure.py spur_dbc, tested in tests/test_measure.py) | answered |
| C1 | one missed arm leaves a PFD mispaired | each pfd is cleared with its counter at its own half's g rise, and held in reset after preset/free run until that edge (edgecnt clr); bench counters hold_ok = 1. The model's PFD state and a short-reference-half case are not built. | partly |
| C2 | a band chosen at one temperature runs out of tuning at the other | rule added to the band plan: h >= s/2 + count error + the line's 0-105 C drift; the range bench does not yet check a band chosen at one temperature at the other | open |
