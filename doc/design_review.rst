Review table
============

Severity: **S**, the loop or a specification row fails without the fix; **m**, margin, cost or
method. R1-R15 keep the plan review's own grading; C1-C2 and L1-L13 are graded by that rule.

State: **answered**, the named run shows it; **partly**, the cell says what is missing;
**open**, not built, and ``signoff/pending`` holds it. Each figure names its bench and corner
and its source: *schematic* (schematic transistors) or *model* (the real-number model).
"CI run" is the sign-off run of .ci/run on a clean clone at commit ec95f3b, on the delay line
with twice the drive and band loads of 2/5/11 fins; "CI run 2" the one at a946958, with the
loop by the two-run path (its other figures equal the CI run's); "CI run 3" the one at d4b9d25,
with the pump's preset buffer and the cal mux reworked, 8 cycles after the step, and the
logic's OpenROAD flow; "build/s4" names the range runs of that
line before it (the same figures). Rows not marked so name older runs (the old line): the
loop's e and settling ratios where so said, the model's from bench model's model3 runs, pfd's
from its own bench.

R: the review of the plan. C: the second review of the plan (notes below the table).
L: the review of the first lock, and of the work that follows it (L6-L13). T and P: the review
of the signed-off design and of the revised plan (architecture 5); U: the review of the 20 nm
redraw (architecture 6); "CI run 5" is the whole
.ci/run on a clean clone at 5df0308, with run 1 in ngspice, the lock proof that can fail and
the 450 fF loop capacitor.

.. list-table::
   :header-rows: 1
   :widths: 5 20 4 20 19 20 12

   * - #
     - Failing case
     - Sev
     - Fix, or why none
     - Test or run
     - Figure (run, source)
     - State
   * - R1
     - The level-up sits on the feedback side only: a_u's 8th rise is early by its path
       (10-35 ps), on every handover.
     - S
     - Both detector sides carry a cal mux, a level-up and the arming counter's clock load; the
       cal mux sits ahead of the level-ups (leaf calmux, ``spice/clockmult.spice``). Under
       mismatch the mux and the pump's preset buffer were most of what the trim left: the mux's
       pass gates are 5 fins on x and 10 on y (y twice x, so that cal mode sees the fb side as
       normal mode does), the buffer's input pair 256 fins at 80 nm (doc/failures.md, cp, spe).
     - Bench spe at the flip-flop pins (tt, ss, ff); bench spe_mm (tt, seeds 1-20); bench
       loop's mean e per half at code 16 against spe's ``offset_ps``.
     - ``spe_ps`` 0.68 / 0.32 / 0.84 ps, ``offset_ps`` -3.46 / -1.89 / -3.38 ps (spe, tt / ss /
       ff, schematic, CI run 3); worst seed 3.56 ps, mean +0.55, sigma 1.73 ps, the mux's own
       spread 0.13 ps sigma (spe_mm, tt, schematic, CI run 3); before the rework 7.26 ps (CI
       run 2).
     - answered
   * - R2
     - The first d rise after g rises is timed by g, later ones by a: the start latency's
       error lands on every handover.
     - S
     - g buffered into vreg by a copy of a's driver, the AND's inputs matched; gb's pull-down
       at 1 fin, 50 nm.
     - Bench loop's restart fit (``l_minus_h2_fit_ps``) and bench range (``l_minus_h2_ps``),
       tt, ss, ff.
     - L - H2 (H2: a's high phase) upper / lower +0.23 / +0.24 ps (tt), +0.15 / +0.16 ps (ff),
       +0.28 / +0.29 ps (ss) (loop, schematic); +0.19 / +0.24 / +0.13 ps (range, tt / ss / ff,
       schematic); L - T/2 -1.11 / -1.43 / -1.15 ps in the model bench's block runs before the
       half decks carried the cal muxes' loads (schematic; not recorded from the model3 runs).
     - answered as L - H2, the handover's excess, +0.1 to +0.3 ps (doc/failures.md, ghalf; ss
       too); L - T/2 itself was 0.1-0.4 ps beyond 1 ps in those runs.
   * - R3
     - The band plan misses fmin at ff and fmax with doubled wires at ss; kc moves the bands
       by +-20 %.
     - S
     - Bands anchored at the corners: the delay line at twice the drive (12-fin inverter, 8 + 4
       fin foot), so the wire loads, which move with kc and wire_k, weigh half as much; band
       loads of 2/5/11 fins at 340 nm (``cells/dstage``).
     - Bench range rows fmin, fmax, band_overlap and their ``_wire2x`` rows, tt, ss, ff;
       ``make wires2x`` (doc/margins.md).
     - fmin 2.86 / 2.46 / 3.14 GHz, fmax 9.20 / 6.75 / 12.34 GHz, overlap 38.5 / 45.1 / 24.9 %
       (range, tt / ss / ff, schematic, build/s4); wire_k 2: 2.62-7.45 GHz, 44.6 % (tt),
       2.19-5.25 GHz, 52.1 % (ss), 2.97-10.47 GHz, 32.5 % (ff) (range, schematic, build/s4).
       Anchors: fastest band 5.25 GHz at ss with doubled wires (>= 4.7), slowest 3.14 GHz at
       ff (<= 3.4).
     - answered.
   * - R4
     - A SAR at vmid ends one band off on a fixed side; band 0 is never counted; an end band
       judged at vmid flags a reference it could reach.
     - S
     - ``cmu_band`` counts both brackets and keeps the nearer in frequency ratio; an end band is
       preset to its span's end before cal_fail. The band-step rule waits for the band plan.
     - Bench logic (model), tt / ss / ff sets: probe, sweep, ``reach_ends``, ``out_of_band``,
       ``cold_225/250/275`` and their ``w10_`` copies.
     - sweep and ``out_of_band`` pass at every set, ``calfail_flagged`` 1; lock 390-414
       reference cycles (1.43-1.76 us) from reset at 225-275 MHz at the tt, ss and ff sets
       (logic, sets from the model3 runs, model).
     - answered (the band-step rule waits for the band plan, R3).
   * - R5
     - A fully starved stage gives g = 3-15 /V and K up to 3.75: a diverging sampled loop at ss.
     - S
     - vctrl steers part of the stage current (a fixed foot at vreg); C = 600 fF.
     - Bench range (``gN_per_v``, ``kN``, tt / ss / ff); bench loop (``g_per_v``, ``k_loop``,
       settling ratios).
     - K 0.35 (tt, band 4, Icp 49.5 / 50.3 uA up / down), 0.18 (ss, band 6, 39.2 / 40.5 uA;
       the run from the earlier presets), 0.58 (ff, band 3, 62.5 / 61.8 uA) (loop, schematic);
       g 2.05-2.42 /V in bands 0-4 (range, tt, schematic); settling 0.62-0.63 a cycle at K 0.35
       (tt), 0.37-0.46 at K 0.58 (ff), 0.79-0.81 at K 0.18 (ss) (loop, schematic).
     - partly: K stays far below 2 and the settling follows 1 - K at tt and ff; g is above
       1.5 /V +-30 % (pending ``ghalf_g``).
   * - R6
     - 34 dB of PSRR at 10 MHz with 0.115 V of dropout is not credible.
     - S
     - Pass gate held to vdd by the mirror, 1 nF output; budget: PSRR >= 26 dB at ss times the
       line's vreg sensitivity.
     - Bench model, row supply_jitter (tt / ss / ff); bench ldo (``psrr_10meg_db``, tt, ss);
       fault ``ldo_comp_wrong_node``.
     - ``supply_pp_ps`` 0.95 / 1.56 / 0.42 ps (model, tt / ss / ff); PSRR at 10 MHz -46.6 /
       -47.7 / -43.9 dB (model bench's regulator run, schematic); with the fault 31.5 ps
       (model, tt).
     - answered
   * - R7
     - With frun = 1 the lower detector's cal mux gets no edges; trims run in turn take
       2.34 us.
     - S
     - ``cmu_trim`` runs both trims at once after the band search, frun = 0 under preset, the
       cal mux fed by the toggling g.
     - Bench model, row lock_time (worst of 225 / 250 / 275 MHz); bench logic ``cold_*`` and
       ``w10_cold_*``.
     - ``model.lock_us`` 1.75 / 1.76 / 1.72 us, from reset with band search and trim (model,
       tt / ss / ff); 390-414 cycles (1.43-1.76 us) at 225-275 MHz (logic ``cold_*``, tt / ss /
       ff sets, model).
     - answered
   * - R8
     - Stale detector and counter state at the release from free run pumps up to 110 fC.
     - S
     - preset and frun (rstp) reset both detectors and clear both arming counters; clr holds
       until the half's own g rise.
     - Bench counters (``hold_ok``, tt, ss); bench logic, every case (band, trims, cal and frun
       change only under preset or frun); the model's ``vctrl_in_span`` assertion.
     - ``hold_ok`` 1 (counters, tt, ss, schematic); ``cold_*`` and ``w10_cold_*`` reach lock
       from free run with no assertion, 0 failures in 51 cases (logic, tt / ss / ff sets,
       model); ``assert_failures`` 0 (model, tt / ss / ff).
     - answered
   * - R9
     - A rippling arming counter arms late at ss: the 9th rise is caught and the loop locks at
       18x.
     - S
     - Johnson counter of tspc flops, all clocked by lvlup(a); arm at its 7th state.
     - Bench range (``arm_latency_ps``, tt / ss / ff); bench spe (arming hold and setup
       margins); bench loop (``edges_min``, ``edges_max``).
     - 24.2 / 36.7 / 17.0 ps against T/4 = 57 ps (range, tt / ss / ff, schematic); hold margin
       26.6 / 55.2 / 9.0 ps (spe, schematic); 16 edges in every measured cycle at tt and ff, and
       at ss in the run from the earlier presets (loop, schematic).
     - answered (the earlier ss count of 141-150 edges in 10 cycles: doc/failures.md, loop).
   * - R10
     - The whole-loop CI run costs 3-10 times the plan's estimate.
     - S
     - Bench loop_cost times a 2-cycle run. Above 30 minutes a corner, the specification's
       two-run path (bench loop): run 1 on the model fitted at the corner, from +-30 ps; run 2
       on transistors from the restart fit's lock point, 4-8 cycles to settle, 10 measured, 1,
       8 after the step. KLU for the short decks; range at wire_k 2 measures the bands alone.
     - Bench loop (``wall_s``, ``cycles_run2``); the CI runs' wall times.
     - Run 2: 25 / 28 / 24 reference cycles at tt / ss / ff; the loop 55.5 / 62.0 / 55.6 min,
       the whole .ci/run 81.5 min, about 306 core-minutes (CI run 4 at d8b18cd, alone,
       schematic); 94.7 min with the release run beside it (CI run 3); 70.9 min and about 265
       core-minutes with 3 step cycles and no flow (CI run 2). The whole runs before:
       4215 / 4896 / 3714 s for 29 / 36 / 26 cycles (CI run).
     - partly: CI ends within two hours on this machine, but the sum is over the 150
       core-minutes aimed at (``ci_cost`` in signoff/pending).
   * - R11
     - A stopped reference freezes the logic with lock asserted.
     - S
     - ``cmu_wdog``: a pclk-domain watchdog drops lock and raises lol after 15 pclk cycles with
       no reference toggle.
     - Bench logic ``stop_high``, ``stop_low`` and ``w10_stop_high``, ``w10_stop_low`` (tt
       set, model).
     - ``stop_*`` and ``w10_stop_*`` pass, 0 failures in 51 cases (logic, tt set, model).
     - answered
   * - R12
     - A prescaler that fails at the fastest band miscounts and steers the search wrong.
     - m
     - The TSPC divide-by-16 as built counts well past the new plan's top; the range bench
       checks 1.2 x the fastest band's top and bisects (5 steps, up to 3 x) for the highest
       frequency it counts.
     - Bench range (``ftop_ghz``, ``div16_ok``, ``div16_fmax_ghz``, ``div16_margin``,
       tt / ss / ff).
     - div16 counts at 1.2 x the top (11.0 / 8.1 / 14.8 GHz) at every corner; highest counted
       26.1 / 12.4 / >= 37.0 GHz, 2.83 / 1.84 / >= 3.0 x the top (range, tt / ss / ff,
       schematic, build/s4; at ff the search's top passed, a lower bound).
     - answered.
   * - R13
     - A 5 mV comparator sigma costs 1.25-1.7 ps of trim.
     - m
     - Sigma <= 2.5 mV (input pair 24 fins, L = 500 nm); 32 pumped cycles a trim bit.
     - Bench cmp (tt); bench spe_mm (tt, seeds 1-20).
     - 2.10 mV from device sensitivities (cmp, tt, schematic); 1.48 mV, 0.63 ps at the pins
       (spe_mm, tt, schematic).
     - answered (bench cmp not run at ss, ff)
   * - R14
     - The lower half's window flags change on the edge that samples them.
     - m
     - ``cmu_lock`` samples the lower flags at the fall, then at the rise.
     - Bench pfd (when the flags change, tt / ss / ff); bench logic, lock cases (model).
     - Flags change once a comparison, 4-10 ps after the later output's pulse ends, and hold
       for the reference period (pfd, tt / ss / ff, schematic); window 8-12 ps at every corner,
       early from -10 / -12 / -8 ps, late from +8 / +10 / +8 ps (pfd, tt / ss / ff,
       schematic); the model's detector runs read -4.5 / +11.0 ps (tt), -4.5 / +11.0 ps (ss),
       -7.0 / +9.0 ps (ff) in pin e (model bench, schematic); the lock cases pass (logic, tt /
       ss / ff sets, model).
     - answered
   * - R15
     - The one-step spur formula is 2 dB optimistic for opposite errors of the halves.
     - m
     - Spurs from the computed edge sequence (``measure.spur_dbc``); e per half <= 1.5 ps.
     - ``tests/test_measure.py`` (spur tests); bench loop (``spur_fref_dbc``,
       ``spur_2fref_dbc``); bench spe, spe_mm.
     - -34.7 / -41.5 dBc (loop, tt), -35.3 / -41.5 dBc (loop, ff), -31.6 / -49.1 dBc (loop, ss),
       schematic; e after trim 1.71-2.47 ps (spe, tt / ss / ff, CI run), worst seed 7.26 ps (spe_mm,
       tt), schematic.
     - answered (ss too); the 1.5 ps aim is missed after trim (spe) and under mismatch
       (spe_mm).
   * - C1
     - A missed arm leaves a detector latched with UP or DN, and the pairing never slips back.
     - S
     - Each detector is cleared with its arming counter at its own half's g rise, and held
       from preset or frun until that edge.
     - Bench counters (``hold_ok``); the model's detector state (``model/pfd.sv``) and
       ``one_armed_edge`` assertion; bench logic ``short_half``, ``w10_short_half`` (tt set).
     - ``hold_ok`` 1 (counters, tt, ss, schematic); ``short_half`` and ``w10_short_half`` pass
       (logic, tt set, model).
     - answered
   * - C2
     - A band chosen at one temperature runs out of tuning at the other (about 18 % needed at
       ss).
     - S
     - Each band tunes 1.24-1.52 : 1 over the pump's span and adjacent band centres step 1.05-
       1.26 : 1, so the kept band reaches past the target with room; the range bench keeps the
       band nearest in ratio at vmid at 0 C (or 105 C) and runs it at the other end.
     - Bench range, ``band_drift_margin_pct`` (the project's row band_drift, at least 6 %),
       tt / ss / ff, 225 and 275 MHz, both directions.
     - least margin 13.7 / 12.5 / 9.3 % (range, tt / ss / ff, schematic, build/s4); wire_k 2:
       9.3 / 10.1 / 13.2 % (range, schematic, build/s4).
     - answered.
   * - L1
     - At ss the loop counts 141 edges in 10 cycles: the restarted half runs 127-152 ps slow
       against the free-run fit, and the pump's up current fails near vhi.
     - S
     - Slowdown traced to the free-run deck (vreg's start, a missing wire load) and fixed;
       pump sources steered, reference Vgs/R; the model's law fitted on restarted halves.
     - Bench loop, row lock (ss); bench cp (up and down at vlo, vmid, vhi, tt / ss / ff); bench
       model (``restart_ratio_bN``).
     - Up 40.17 / 39.23 / 37.19 uA at ss (cp, schematic); restarted over free 1.001-1.006
       (model bench, tt / ss / ff, schematic); lock at ss 1 from +-28 ps presets (loop, schematic). From the
       earlier presets (+121 / +69 ps) the ss loop counted 16 edges every cycle but still moved
       0.7 ps a cycle in the measured cycles, so ``locked`` 0 (loop, ss, schematic).
     - answered (lock at ss 1 in the loop run from the corrected presets)
   * - L2
     - gi lacks the combiner input load that a carries, and some top nets carry no wire load:
       a fixed skew per detector that moves with the corner.
     - m
     - A combiner replica on each gi (Xocr_u, Xocr_l) and 4-unit loads on every top net
       (``spice/clockmult.spice``).
     - Bench loop (``e_u_ps``, ``e_l_ps`` at code 16, each corner); bench spe (``offset_ps``).
     - Upper / lower before the fix -2.50 / -2.80 ps (tt), -4.78 / -4.81 ps (ff); with the
       replicas -1.69 / -1.89 ps (tt), -1.80 / -1.92 ps (ff), -0.21 / -0.85 ps (ss) (loop, schematic);
       ``offset_ps`` -3.91 / -2.48 / -3.82 ps (spe, tt / ss / ff, schematic, CI run).
     - answered: tt and ff agree within 0.11 ps a half (ss too)
   * - L3
     - The trim jumps 3.1 ps at code 15 to 16 against a 0.9 ps LSB: the search can end 2 ps
       from the best code.
     - m
     - A bank of unit gate capacitors on bit lines, bit i = 2^i units behind a 2^i-fin
       inverter; no node floats.
     - Bench pfd (``trim_worst_step_ps``, ``trim_lsb_ps``, tt / ss / ff).
     - Worst step 1.175 / 1.083 / 1.176 ps, LSB 1.057 / 1.061 / 1.100 ps (pfd, tt / ss / ff,
       schematic).
     - answered; the model bench's detector runs read monotonic trim weights at every corner
       (the earlier ss reading, bit 3 heavier than bit 4, came from a deck that held the pins
       high only 60 ps).
   * - L4
     - Bands span 2.1-8.4 GHz at tt and to 11.2 GHz at ff; binary loads leave 7.9 % overlap at
       ff; the prescaler fails at 13.5 GHz.
     - S
     - The fastest band's step made small (loads 2/5/11 fins, steps 2, 3, 2, 4, 2, 3, 2 units
       from the top) and the wires' share halved (twice the drive); the span is not narrower
       at ff (12.3 GHz top), because the slow end at ss with doubled wires needs it, and the
       prescaler counts past it (R12).
     - Bench range rows at every corner, plain and with doubled wires; C2's check in bench
       range; the fault band_load_wrong_bit.
     - Overlap 24.9 % at ff (least of the corners), 32.5 % with doubled wires; top 12.34 GHz,
       div16 counts at 14.8 GHz and beyond (range, ff, schematic, build/s4); the fault reads
       -138 % at ss (range on a patched copy, schematic).
     - answered.
   * - L5
     - vreg follows vdd 1 %/% (its reference is a filtered vdd/2): each band must reach 5 %
       further.
     - m
     - The reference is kept, and its cost is in the band plan: a 5 % supply move after the
       search moves the line 2.0 / 4.2 / 5.7 % (ff / tt / ss), so band_drift asks every kept band
       to reach 6 % beyond the target after the 0-105 C drift.
     - Bench ldo (``line_pct_per_pct``, tt, ss); the model's vreg sensitivity (``HALF_SVREG``,
       bench model); the row band_drift (bench range).
     - 1.00 / 1.01 %/% (ldo, tt / ss, schematic); HALF_SVREG -1.51 / -2.16 / -0.70 /V (model
       bench's block runs, tt / ss / ff, model3 runs); band_drift 13.7 / 12.5 / 9.3 % (range,
       schematic, build/s4).
     - answered (the cost stated; no rail-free reference).
   * - L6
     - Compared on the settling from preset offsets alone, a model that ignores the falling
       reference edge is off by about 2 ps of 30 and passes, yet disagrees 100 % on a
       rising-edge step.
     - m
     - Bench loop steps the rising reference edges +20 ps (falling edges stay) after the 10
       measured cycles and one unstepped rise, on transistors and in the model at the corner;
       ``agree_pct`` is the worse half's largest difference over ``STEP_AFTER`` = 8 cycles, each
       response taken against its own run before the step (a static offset is not counted:
       pending ``model_offset``). ``locked`` also needs each half's step corrected with the
       right sign in every cycle (``measure.corrects``). A run with 3 cycles was tried for CI
       time and dropped: at ss (K 0.17) a model with half the gain would differ by about 15 %
       over 3 cycles and pass the 20 % row.
     - ``tests/test_benches.py``: a model that ignores the falling edge reads 100 %, half the
       gain on either half 23.3 % at K 0.3, a static offset 0 %; bench loop (``agree_pct``,
       ``step_corrected``), tt / ss / ff.
     - ``agree_pct`` 7.1 / 8.2 / 6.9 %; ``locked`` 1 / 1 / 1 with the step corrected (loop
       run 2, tt / ss / ff, CI run 3, schematic and model).
     - answered
   * - L7
     - A literal trim search on transistors, 5 bits x 32 pumped cycles over 20 seeds and 3
       corners, is about 3,700 cycles, about 140 core-minutes alone.
     - m
     - Bench spe decides each bit from one compared cycle in cal mode at that code: vctrl's
       move over the cycle, times 32, against the read-out threshold from the comparator's own
       short runs (``keeps_bit``); the five trials in one transient, checked trial by trial
       against ``sar``. The literal search (32 pumped comparisons a bit, the comparator
       strobed) is ``make spe-literal``, once at tt, outside CI.
     - ``tests/test_spe.py`` (``sar``, ``keeps_bit``); bench spe (tt / ss / ff), spe_mm (tt,
       seeds 1-20); ``make spe-literal`` (tt).
     - spe 7.9 min in all, spe_mm 21.5 min (wall time, CI run 2); the literal search ends at
       code 19, the short one at 20 (``codes_agree`` 0): they part at code 20, 0.83 mV below
       and 0.06 mV above vmid, both within 0.3 ps of the null; the first two bits' vctrl
       predicted within 2.2 and 1.0 mV; 5696 s against 52 s (spe, tt, ``literal=1``,
       schematic, doc/spe.md's run on the cells before the detector's flag rework).
     - partly: the codes part by one (pending ``spe_literal``); the literal run is not repeated
       on today's cells, nor run at ss or ff; spe_mm takes 21.5 minutes against the 10 asked
       (doc/spe.md).
   * - L8
     - ss presets taken from a model not yet built leave the ss lock unshowable while the model
       is under way.
     - S
     - The restart fit: three restarted halves on transistors at the corner, in the band the
       search keeps, 30 mV apart about the expected lock point, with the top level's loads on
       a and gi (``freerun.restarted``, about 40 s); ``loop.presets`` sets each vctrl for
       +-30 ps (whole run) or e = 0 (run 2). Run 1 of the two-run path, the model at the
       corner, came later and settles from +-30 ps.
     - Bench loop (``g_per_v``, ``vctrl_lock_v``, ``l_minus_h2_fit_ps``, ``locked``), tt / ss
       / ff.
     - ``locked`` 1 / 1 / 1, run 2 settling 5 / 8 / 4 cycles from the restart fit's lock
       point; g 2.03 / 1.56 / 2.12 /V from the restart fit, K 0.34 / 0.17 / 0.55 (loop, tt /
       ss / ff, CI run 2; run 1 model, run 2 schematic).
     - answered
   * - L9
     - A logic bench with no corner cannot fit the model's parameters at each corner.
     - m
     - ``tests/cases/model_{tt,ss,ff}.svh``, written by ``tests/cases/gen_model_params.py``
       (``make model-params``) from the model bench's block runs on schematic transistors at
       each corner; it writes none unless all three runs ran to their end. Bench logic runs
       probe, the cold starts, sweep, ``reach_ends`` and ``out_of_band`` on each set; the
       per-corner cold start is ``model.lock_us``.
     - Bench logic (51 cases, three sets); bench model, row lock_time (tt / ss / ff).
     - 0 failures in 51 cases, lock 390-414 reference cycles (1.43-1.76 us) at 225-275 MHz
       (logic, tt / ss / ff sets from the model3 runs, model); ``lock_us`` 1.74 / 1.73 /
       1.91 us (model, tt / ss / ff, CI run 2).
     - answered; the committed sets are the model3 runs', not CI run 2's: the logic bench's
       cold starts end by 1.76 us at every set, where CI run 2's model reads 1.91 us at ff
       (225 MHz in band 0, its end-band check).
   * - L10
     - A row can stand unmet at a release only with ``out_of_reach`` in its own locked row,
       which the project cannot edit.
     - m
     - No row needs it: the one row that stood unmet, spe_mismatch, is met after three
       recorded attempts (doc/failures.md, spe and cp: the read-out and search as built; the
       pump's preset buffer; the cal mux's sizes). The locked file holds no ``out_of_reach``
       record.
     - The sign-off's verdict in CI run 3 and the release run; ``signoff/pending`` holds no
       ``spec`` row.
     - Worst seed 3.56 ps against 5 (spe_mm, tt, seeds 1-20, CI run 3, schematic).
     - answered
   * - L11
     - The combiner's two inputs sit after the loops' measuring point: their skew under
       mismatch goes straight into DJ and the 250 MHz spur, and no seeded run covered them.
     - m
     - ``spe.combiner_skew_sigma``: a short seeded run of the combiner (seeds 1-20 and a copy
       without mismatch in one deck, inputs from kit inverters on vreg, ckout into the clock
       driver's 2.5 fF and its wire), in bench spe_mm at tt and in bench model at each corner;
       the model adds 6 sigma of ckout's rising-edge skew (3 sigma on both handovers, opposite
       signs) to its locked DJ as ``dj_lock_skew_ps``.
     - Bench spe_mm (``ocomb_skew_sigma_ps``, tt, seeds 1-20); bench model
       (``ocomb_skew_sigma_ps``, ``dj_lock_skew_ps``, tt / ss / ff).
     - 0.69 / 0.30 ps sigma at ckout's rise / fall (spe_mm, tt, schematic; doc/spe.md's run,
       the previous bench's combiner runs on today's cells); ``dj_lock_skew_ps`` not recorded
       in the datasheet or README for CI run 2 (doc/model.md gives the model3 runs').
     - partly: no limit row reads the skew (dj and dj_stretch read ``loop.dj_pp_ps``,
       transistors without mismatch); 6 x 0.69 ps is 4.1 ps beside run 2's 4.26 ps of DJ at
       tt, over the 7 ps stretch together (arithmetic, not a run); the 250 MHz spur with the
       skew is not computed.
   * - L12
     - Both halves settle first at about K = 0.35 a cycle, then creep at about 0.87 a cycle
       for ten cycles or more; a half still moving 0.5 ps a cycle after 10 cycles fails the
       lock rule, and the drift enters the DJ window.
     - S
     - Found in a tail run (tt, 20 cycles, inner nodes saved): vreg crept 1.5 mV over 80 ns
       (the regulator started at its point for 0.1 mA, not the line's current), and the uic
       start kicked the pass gate +0.58 V, the pumps' dump nodes 30 mV and vctrl +2.7 mV. The
       deck starts from its operating point: the regulator at the line's current, the pumps,
       both kit buffers and the halves at their own (``rshunt=1e9`` for ff's point).
     - ``loop.settling`` (``settle_ratio_early_*``, ``settle_ratio_late_*``,
       ``settle_resid_*``) on a whole run: ``make lock-whole`` (loop_whole, tt;
       doc/lock_tt.png).
     - Early / late ratio 0.64 / 0.64 upper, 0.68 / 0.66 lower (loop, tt, whole run,
       schematic; doc/failures.md, loop).
     - partly: one time constant shown at tt only; ss and ff run the two-run path, whose run
       2 starts at the lock point, and ``settling`` runs on whole runs only. The regulator
       still runs at a sixth of its design load (doc/failures.md, ldo: open).
   * - L13
     - In the tt loop run the halves' periods are 250.2 / 249.3 ps and the handovers 251.5 /
       251.7 ps: DJ is the handover excess, from e = -2.5 ps and L - T/2 = -1 ps; nulling e
       alone leaves the start latency on every handover.
     - m
     - Not taken: the trim still nulls the detector seen at the pins in cal mode (e = 0,
       doc/spe.md), and the start latency is matched in the half instead (gb's pull-down,
       R2), so that e = 0 leaves only L - H2 on the handover; the handover period exceeds the
       halves' by (L - T/2) - e.
     - Bench range (``l_minus_h2_ps``); bench loop (``l_minus_h2_u_ps``, ``l_minus_h2_l_ps``,
       ``l_minus_h2_fit_ps``); DJ after trim: no bench (bench loop holds both trims at code
       16).
     - L - H2 +0.37 / +0.49 / +0.29 ps (range, tt / ss / ff, schematic, CI run 3); DJ at code
       16 4.14 / 3.07 / 3.85 ps, e upper / lower -3.34 / -3.21, -1.85 / -1.43, -3.16 / -3.10
       ps (loop run 2, tt / ss / ff, CI run 3, schematic); spe after trim 0.68 / 0.32 / 0.84
       ps, normal minus cal at the code found 0.62 / 0.81 / 1.17 ps (spe, CI run 3,
       schematic). DJ after trim: not run.
     - partly: with the cal mux's rework normal mode sits within 0.3-0.9 ps of zero after the
       trim, but DJ after trim is not run (pending ``dj_after_trim``).
   * - T1
     - 69 devices at l = 40-500 nm, where the kit's rules fix every gate at 20 nm.
     - S
     - Every device at l = 20n: longer channels as stacks of 20 nm gates (the line's footer and
       bias two, the pump's mirrors and amplifiers two or four, the comparator's pair eighteen
       32-fin gates a side), MOS capacitors as 20 nm fingers (the detector's trim bank a 6-fin
       unit, the band loads pmos-switched 20 nm capacitors of 60/120/240 fins). The line is two
       stages (five inversions): four stages reached 3.7 GHz at ss with doubled wires unloaded.
     - benches/netcheck.py in ``make netlists`` refuses any other length (tests/test_netcheck.py,
       a netlist line of each kind); every row again (CI run 8).
     - 0 devices off 20 nm (netlists of this commit); range rows met at tt, ss, ff, plain and
       wire_k 2: fmax at ss with doubled wires 5.17 GHz (anchor 4.7), fmin at ff 3.13 GHz (anchor
       3.4), overlap 38-40 % (bench range, schematic, work runs before CI run 8). The rows the
       new cells miss stand in ``signoff/pending`` with their figures (loop DJ 15.6-16.8 ps and
       lock at ff with trims at code 16, spe's read-out at ff, rj's check, five logic cases).
     - answered (rows pending)
   * - T2
     - No device carries junction areas; the fastest band at ss, wire_k 2 may fall under 4.4 GHz with them.
     - S
     - ASEJ/ADEJ/PSEJ/PDEJ on every device from nfin (7 nm x 34 nm and 82 nm a fin and terminal,
       FIN.W.1 and GATE.S.1; a stack's inner node once), written by the symbols' format and in
       the composites; BSIM-CMG's own junction parameters apply (datasheet, Devices). The band
       plan re-centred on them; scref's C_ref 65.5 fF holds K inside 0.28-0.52.
     - netcheck refuses a device without junctions, off the rule, or a stack's inner node carried
       twice or not at all; range, plain and wire_k 2, at tt, ss, ff.
     - An 11-stage ring at ss 1.55 times slower with junctions (hand deck). K 0.415-0.452 /
       0.293-0.322 / 0.469-0.497 at tt / ss / ff, band drift 14.2 / 9.1 / 12.2 % (bench range,
       schematic, work runs before CI run 8).
     - answered
   * - T3
     - lsff lets a pulse cut by g falling run on to a; ckout is not gated until lock.
     - S
     - Not yet: the NAND/AND flip-flop and a glitch-free output gate (architecture 5.2).
     - Bench handover, the cut swept at ss and ff (not built).
     - not run
     - open (pending lsff_flipflop, output_gate)
   * - T4
     - The band plates sit on ideal sources in range, spe and loop.
     - m
     - Not yet: a kit buffer per plate net with its wire (architecture 5.3).
     - range and loop with the buffers.
     - not run
     - open (pending band_plates)
   * - T5
     - The regulator is judged against an ideal load at about a tenth of its sizing, with a 1 nF capacitor.
     - m
     - Not yet: the bench on the running line, phase margin 30-150 uA at each corner, the capacitor resized.
     - Bench ldo on the running line (not built).
     - not run
     - open (pending ldo_real_load)
   * - T6
     - The lock row at every corner rested on a settling run in which no transistor acted (the
       real-number model in Icarus), and run 2 started at the restart fit's point, not where
       run 1 ended.
     - S
     - Run 1 in ngspice (``benches/settle.py``): every block of the top on transistors except
       each half, its arming counter and the prescaler, which are stand-ins
       (``spice/behav/*_run1.spice``) fitted at the corner to restarted halves on transistors
       (ln t8 quadratic in vctrl, its vreg sensitivity from halves on a supply moved -+3 %, the
       start latency, gi's delay, the line's current) and checked against them within 1 ps;
       each emits only a's 8th rise, gi, the arm and clr, so the step floats (5 ps, 2.5 ps where
       5 ps stalls). From +-30 ps for the cycles K needs to reach 1 ps, then 3 judged by the
       lock rule (one rise of a a run, |e| <= 20 ps, |de| < 0.5 ps). Run 2 starts from run 1's
       last vctrl of each half.
     - Bench loop (run 1 figures ``*_run1``, ``locked_run1``, ``e_run1.txt``), tt / ss / ff;
       tests/test_settle.py.
     - locked_run1 1 / 1 / 1, locked 1 / 1 / 1; run 1 1.6-3.9 min a corner (loop, tt / ss / ff, CI run 7, schematic with fitted stand-ins).
     - answered
   * - T7
     - ``measure.corrects`` passed a lost (flat) step and a decaying wrong-sign response, and
       failed a K = 0.6 loop's last small correction.
     - S
     - ``measure.step_corrected``: each half's response (e less its value before the step)
       first 0.5-1.5 times the step with its sign (upper +, lower -), every cycle toward zero
       or within 0.1 ps of the last, not ringing past zero by 0.5 ps, at most half left by the
       fourth cycle; the lock rule on run 2's cycles before the step. locked needs run 1's lock
       rule, that one and both halves' corrections.
     - tests/test_measure.py: a correct record of either half and a fast loop's last small move
       pass; a lost step, a wrong sign, a swapped sign, growth, a dead pump, a slow decay (61 %
       left), half and 1.55 steps, ringing and a 0.2 ps step back fail; short and nan records
       fail. Bench loop ``step_corrected_u``, ``step_corrected_l``, ``lock_rule_before_step``.
     - step_corrected 1 / 1 and lock_rule_before_step 1 at tt, ss and ff; first responses +20.2 / -20.1 ps at tt (loop, CI run 7, schematic).
     - answered
   * - T8
     - Agreement within 20 % passed a model with 0.6-1.6 times the transistors' loop gain (1.5
       times read 19.55 % at tt).
     - S
     - ``measure.decay_gain`` fits each half's loop gain per cycle on its step response
       (r_n = r_0 (1 - k)^n, least squares on ln|r|); ``decay_ratio`` is the model's over the
       transistors', the worst half by |ln| (project row decay_ratio, 0.8-1.25, every corner),
       beside agree_pct.
     - tests/test_measure.py (k found on either sign; a factor of 1.5 in both orders; flat,
       short and nan responses refused); bench loop ``decay_ratio``, tt / ss / ff.
     - decay_ratio 0.880 / 0.864 / 0.898, agree_pct 6.4 / 6.4 / 7.3 % (loop, tt / ss / ff, CI run 7, schematic and model).
     - answered
   * - T9
     - The logic rows judged parameter sets written before the pump's preset buffer and the cal
       mux were reworked.
     - S
     - Each set carries the sha256 of its sources (cells, symbols, composites, corners and the
       scripts that make them, not the netlists); tests/test_params_fresh.py fails naming the
       changed inputs; ``make model-params`` stamps the inputs and refuses a copy when one moved
       during the runs. Regenerated on the cells of this change.
     - tests/test_params_fresh.py (stale set, one byte changed, an added cell, a missing input,
       a garbled header); bench logic.
     - logic 0 failures, 51 cases, calfail 1, x 0 (CI run 5, model).
     - answered
   * - T10
     - CI on 2 cores: 158 CPU-minutes on 8 cores, the loop 28.5-32.6 minutes a corner, before
       junctions, stacks and new benches.
     - S
     - Run 1 in ngspice at a floating step (about 13-26 s a reference cycle against about 120 s
       on transistors); run 2 from run 1's end with two settling cycles, five measured and four
       after the step (was 4-8, 10 and 8: 24-28 cycles); the loop's model block runs at trim
       code 16 alone; the regulator's fault on the short bench supply (row supply_ripple, tt);
       counters.sp's measures checked. The trim bank was already one device a bit (958 devices
       in the loop deck, doc/datasheet.md). ``make test`` ran at most four benches at once
       (eight at once cost range 2.8 times its CPU time alone on the shared cache), six since
       CI run 10 for the wall time; the flow's
       router reuses global routing's pin access and places at density 0.40 (13 % less CPU,
       the same slacks, doc/failures.md, flow).
     - ``time make test`` in .ci/run (user and system CPU); signoff's per-bench wall times.
     - 154.1 CPU-minutes, the loop at tt 23.3 min (CI run 7); 423.7 CPU-minutes, 105 min wall,
       the loop 60.1-62.9 min a corner (CI run 10, daf9d1a, six at once, a slower machine)
     - open (pending signoff_cost): met in CI run 7, over since the redraw and the trimmed loop
   * - T11
     - K spread 0.17-0.53 (3.1 times), since Icp/C went as 1/(kr kc).
     - m
     - The pumps' current from a switched-capacitor reference (cells/scref): 70 fF x kc filled
       and emptied once a reference cycle into a node held at vdd/2, a cascoded copy of its
       sink for each pump into the pump's own diode (so one pump's pulses cannot move the
       other's current), Icp = 8 C_ref vdd/2 fref; the loop capacitor 450 fF x kc. The model's
       pump follows fref too (CP_FREF). Two earlier attempts are in doc/failures.md, cp.
     - Bench range ``k_loop_225`` / ``_250`` / ``_275``, ``k_min``, ``k_max`` (rows k_loop_min
       >= 0.28, k_loop_max <= 0.52), tt / ss / ff; bench cp (mismatch, net charge); spe,
       spe_mm; tests/test_model_sv.py (the model's K the same at two reference frequencies).
     - K 0.432-0.468 / 0.294-0.357 / 0.469-0.503 (range, tt / ss / ff, CI run 7, schematic): 1.71 times; up - down within 0.81 % at every level and corner (bench cp, runs of the merged cells); spe_mm worst 3.99 ps at tt (CI run 7).
     - answered
   * - T12
     - doc/model.md and the datasheet's margins column quoted figures that no current run made.
     - m
     - doc/model.md's figures and step responses are taken from ``make model-params`` on the
       current cells (commit ca9b6cf, the sets it wrote committed at 1732acb); the datasheet's
       loop section and the README from CI run 7. The margins column
       (``make wires2x``, about 100 minutes on 8 cores) was not run again: it stays marked as
       made on older cells, and the range rows at wire_k 2 in the README are CI run 5's.
     - ``make model-params`` (build/signoff/model3); CI run 5's values.csv.
     - K at 250 MHz 0.466 / 0.343 / 0.489, trim code 15 / 14 / 15 (model bench, tt / ss / ff,
       schematic parameters and model, commit ca9b6cf); the loop section from CI run 7.
     - partly: the margins column waits for a ``make wires2x`` run
   * - T13
     - counters.sp let a failed .meas keep an earlier window's value.
     - m
     - Every measure set to -1 first and checked before a later line uses it; a failed measure
       fails the flag that needed it and counts in ``measures_failed``.
     - tests/test_counters_deck.py; bench counters at tt before and after (same figures).
     - tspc fmax 40 GHz, divider checks 1, divider 4.57 uW, arm latency 20.59 ps,
       ``measures_failed`` 0 (counters, tt, schematic).
     - answered
   * - T14-T18
     - Lock flags and relock, the trimmed loop and the model's codes, the crossings' misses, the level-ups' cost, noise.py's inputs.
     - m
     - Not yet (the open issues after this one).
     - make crossings; bench loop trimmed; the level-ups' current and jitter.
     - crossings' misses and the noise estimate's shares as in signoff/pending (runs named there).
     - open (pending crossings, dj_after_trim, flag_timing, model_offset, noise_line, lvlup_cost)
   * - P1
     - The first lock rule held |e| <= 20 ps across the step, which a correct loop breaks (e_l
       reads -23 ps after a +20 ps step at tt).
     - S
     - The lock rule on run 2's cycles before the step; after it, judged on e less its value
       before the step (``step_corrected``).
     - tests/test_measure.py; bench loop.
     - lock_rule_before_step 1 at tt, ss and ff (CI run 7).
     - answered
   * - P2
     - One settling cycle from up to 6 ps left 4.2-1.0 ps in the measured cycles.
     - S
     - Run 2 starts from run 1's end (the detector and pumps on transistors there, so the
       loop's own offset is in it) and settles two cycles; ``settle_step_ps`` (last move) and
       ``settle_left_ps`` (distance to the measured cycles' mean) are printed and
       ``settled_run2`` reads them against 0.3 and 1.5 ps. All of run 2 runs at the jitter
       rule's step: a breakpoint source would cut every step after a breakpoint to a tenth
       (ngspice), so the coarse settling step was not taken.
     - Bench loop ``settled_run2``, tt / ss / ff.
     - settled_run2 1 at tt, ss and ff (settle_step 0.13 / 0.28 / 0.12 ps, settle_left 0.15 / 0.24 / 0.29 ps; CI run 7).
     - answered
   * - P3
     - 25 minutes a corner and 160 core-minutes did not close (run 1 at 1.25 ps steps with 600
       transistors, about 1.4 minutes a cycle).
     - S
     - Run 1's stand-ins emit only the edges used and its step floats; its cost was measured on
       two cycles first (bench loop_run1_cost); the budget is the README's cost paragraph.
     - Bench loop_run1_cost (tt); CI run 5's times.
     - run 1 1.6-3.9 min a corner; the loop 18.5-23.3 min a corner, the sign-off 154.1 CPU-minutes (CI run 7).
     - answered
   * - P4
     - A handover bench at three cut points passes or fails on its origin.
     - m
     - Planned: the cut swept in 5 ps steps, the runt rule in lock only, the output gated until lock.
     - Bench handover (not built).
     - not run
     - open (pending lsff_flipflop, output_gate)
   * - P5
     - A hash over netlists fails in every clean clone (each holds its sch_path).
     - m
     - The hash is over sources (cells, composites, scripts), never netlists.
     - tests/test_params_fresh.py asserts no build/ path is hashed.
     - a clean clone's pytest in CI run 5.
     - answered
   * - U1
     - Met rows listed instead of mended: CI run 8 missed lock at ff, dj, spur_2fref, spe at ff,
       spe_mismatch, rj and logic_failures on the 20 nm cells, and signoff/pending listed them.
     - S
     - Each row mended (U2-U9 below) and taken out of signoff/pending; none is listed again.
     - CI (.ci/run on a clean clone), SIGNOFF PASS.
     - SIGNOFF PASS, spec 38 of 38 items, faults 4 of 4 (CI run 9, .ci/run on a clean clone
       of 95a286a; schematic and model); signoff/pending lists no row of the specification
     - answered
   * - U2
     - The pump's steering pairs wired unlike: the up source cut off for upb's 12-13 ps and
       dumping its charge into out (0.38 fC at coincident pins; offset -9.9 ps at tt).
     - S
     - Both sources steered alike by the pump's own drivers (output switch on first, dump off one
       gate later), the detector's up and dn loaded alike; the counter's clock load copied on the
       ref side by its flops' clock gates (ckrep). Bench cp driven by a pfd.
     - Bench cp (net charge from the detector's own outputs); bench spe, row offset_untrimmed
       (+-3 ps).
     - net charge -0.004 / +0.014 / -0.019 fC (bench cp, tt / ss / ff, work runs); untrimmed
       offset +1.56 / +0.96 / +1.24 ps (bench spe, tt / ss / ff, work runs on 9eb01de;
       schematic)
     - answered
   * - U3
     - The offset moves with vctrl and spe read it at vmid alone (-8.0 / -9.9 / -7.4 ps at vhi /
       vmid / vlo at tt).
     - S
     - spe_ps is the worst of normal-mode e at vlo, vmid and vhi at the code found, the pump
       preset to each through the preset selector.
     - Bench spe at tt, ss and ff; a test of the selector's pins at each level.
     - spe 3.58 / 2.55 / 4.05 ps, worst at vlo (vlo / vmid / vhi at tt: +3.58 / +1.56 / -0.51
       ps; bench spe, work runs on 9eb01de; schematic)
     - answered
   * - U4
     - The arming margins counted one edge off: the window opened after the cal release, so
       "rise 7" was a's 6th rise (setup -38.6 ps printed at tt, 210 ps real).
     - S
     - Edges counted in Python from clr_u's fall in each normal run's vectors; rows arm_hold and
       arm_setup (at least 1 ps).
     - tests/test_spe.py (edge count on a known wave); bench spe at tt, ss and ff.
     - hold 38.6 / 77.7 / 15.1 ps, setup 210.3 / 170.9 / 234.0 ps (bench spe, tt / ss / ff, work
       runs on 9eb01de; schematic)
     - answered
   * - U5
     - The trim's reach not budgeted: a part 2 sigma early could not be trimmed; spe_mm printed
       no code or reach.
     - S
     - spe_mm prints each seed's code and its distance to the bank's ends; row trim_reach (at
       least 2 codes). The plan's budget, offset + 4 sigma inside the reach, is not met:
       the offset sigma over seeds is 5.34 ps (6.20 from the codes), so 4 sigma is 21 ps against
       a reach of -18.3 / +17.1 ps (pending trim_reach_budget).
     - Bench spe_mm, tt, seeds 1-20.
     - least reach 2 codes (seed 13 at code 2, offset +17.1 ps from its code); spe_mismatch
       3.69 ps worst (bench spe_mm, tt, work run on 9eb01de; schematic)
     - partly (row met at its bound; budget open)
   * - U6
     - Read-outs that could not read: spe at ff and spe_mm at tt ended "threshold outside
       +-12 mV".
     - S
     - Found in the comparator: hysteresis from the NOR latch on ap/an and the six-gate latch
       stack's gate charge; inverters before a NOR latch and a three-gate stack (doc/cmp.md).
     - Bench spe at tt, ss and ff; bench spe_mm over seeds 1-20; bench cmp.
     - read-out threshold -0.33 / -0.40 / -0.29 mV (bench spe, tt / ss / ff); all 20 seeds read
       (bench spe_mm); comparator sigma 1.74 / 2.22 / 1.70 mV (bench cmp, work runs; schematic)
     - answered
   * - U7
     - The random-jitter estimate failed its own half-kick check (10.4 % at tt, 27.2 % at ff).
     - S
     - Kicks sized from each node's own charge swing; the noise decks load each half as the top
       level does; a known-answer test on a ring worked by hand.
     - tests/test_noise.py; bench model at tt, ss and ff.
     - rj 1.13 / 1.26 / 1.06 ps at tt / ss / ff, half-kick check 0.28 / 0.78 / 1.24 % (bench
       model, make model-params on 9eb01de; estimate)
     - answered
   * - U8
     - Logic cases tied to old figures: trim_0 and w10_trim_0's 18 ps now inside the reach;
       reach_ends at ss and ff neither locked nor flagged cal_fail.
     - S
     - Cases past the bank's ends take the reach from the set they run on (trim_past_*); trim_0 and
       w10_trim_0 kept as listed misses; the top band starts at vhi; the pump's steering alike
       put the charge's zero back inside the window.
     - make logic on the three regenerated sets.
     - 0 failures, 63 cases, 2 listed misses (make logic on 0aa1e27's sets; model)
     - answered
   * - U9
     - Run 2 settled for a fixed three cycles: at ff with codes forced to 24 it still moved
       0.68 ps a cycle and failed the lock rule.
     - S
     - Run 2 settles in one transient until |e| <= 1.5 ps and the move is under 0.3 ps a cycle,
       bounded by 10 cycles; the bench fails at the bound.
     - Bench loop at tt, ss and ff at its trimmed codes.
     - locked 1 / 1 / 1 at tt / ss / ff at codes 16/16, 16/17, 16/16; run 2 settled in 7 / 7 / 6
       cycles; DJ 5.42 / 6.49 / 8.14 ps; decay ratio 0.877 / 0.937 / 0.861 (bench loop, work runs
       on 0336b64; schematic and model)
     - answered
   * - U10
     - Bench ldo loads vmid with 2 fF; the top's two comparators add about 0.9 pF, the sense lags
       and vreg overshoots after en.
     - m
     - None yet.
     - Work run: ldo with both cmp on vmid, tt.
     - +5.9 % at 128 ns, within 1 % after 542 ns (schematic)
     - open (pending ldo_startup_top)

The model keeps the detector's state, and bench logic has a case with a short reference half
(row C1).

C2. A band chosen at one temperature runs out of tuning at the other
--------------------------------------------------------------------
The plan's margin, h >= s/2 + 5 %, leaves about 5 % for count error and everything else.
A ring on this kit slows by about 9 % from 0 to 105 C at the slow corner. A band kept at
0 C with the target midway between bands can therefore need about 18 % of tuning at 105 C,
more than it has. Every bench runs at one fixed temperature with a band suited to it, so no
row shows this.

Rule adopted: h >= s/2 + count error + the line's measured 0-105 C drift, made by wider
vctrl tuning. The range bench is to check that a band chosen at either end of the
temperature range still reaches the target at the other end.
