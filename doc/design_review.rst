Review table
============

Severity: **S**, the loop or a specification row fails without the fix; **m**, margin, cost or
method. R1-R15 keep the plan review's own grading; C1-C2 and L1-L13 are graded by that rule.

State: **answered**, the named run shows it; **partly**, the cell says what is missing;
**open**, not built, and ``signoff/pending`` holds it. Each figure names its bench and corner
and its source: *schematic* (schematic transistors) or *model* (the real-number model).
"(to update)" marks a figure whose run is being redone (the whole loop at tt, ss and ff; the
model at every corner; the logic bench); its state is what the docs record now.

R: the review of the plan. C: the second review of the plan (notes below the table).
L: the review of the first lock.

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
       cal mux sits ahead of the level-ups (leaf calmux, ``spice/clockmult.spice``).
     - Bench spe at the flip-flop pins (tt, ss, ff); bench spe_mm (tt, seeds 1-20); bench
       loop's mean e per half at code 16 against spe's ``offset_ps``.
     - ``spe_ps`` 0.05 / 0.53 / 0.22 ps, ``offset_ps`` -4.50 / -2.93 / -4.47 ps (spe, tt / ss /
       ff, schematic); worst seed 2.85 ps (spe_mm, tt, schematic); loop e (to update).
     - partly: the loop's e with the muxes ahead of the level-ups is not recorded yet.
   * - R2
     - The first d rise after g rises is timed by g, later ones by a: the start latency's
       error lands on every handover.
     - S
     - g buffered into vreg by a copy of a's driver, the AND's inputs matched; gb's pull-down
       at 1 fin, 50 nm.
     - Bench loop's restart fit (``l_minus_h2_fit_ps``) and bench range (``l_minus_h2_ps``),
       tt, ss, ff.
     - L - H2 (H2: a's high phase) +0.12 / +0.04 / +0.08 ps (loop restart fit, tt / ss / ff,
       schematic, to update); L - T/2 -1.11 / -1.43 / -1.15 ps (model bench's block runs,
       schematic, to update).
     - answered as L - H2, the handover's excess (doc/failures.md, ghalf); L - T/2 itself is
       0.1-0.4 ps beyond 1 ps.
   * - R3
     - The band plan misses fmin at ff and fmax with doubled wires at ss; kc moves the bands
       by +-20 %.
     - S
     - Bands anchored at the corners (fastest >= 4.7 GHz at ss, kc 1.2, wire_k 2; slowest
       <= 3.4 GHz at ff, kc 0.8): the band-plan work, not done.
     - Bench range rows fmin, fmax, band_overlap and their ``_wire2x`` rows, tt, ss, ff;
       ``make wires2x`` (not built).
     - fmin 2.11 / 1.93 / 2.27 GHz, fmax 8.43 / 6.57 / 11.21 GHz, overlap 28.2 / 35.0 / 7.9 %
       (range, tt / ss / ff, schematic).
     - open: pending ``band_overlap`` (ff), ``wires2x``.
   * - R4
     - A SAR at vmid ends one band off on a fixed side; band 0 is never counted; an end band
       judged at vmid flags a reference it could reach.
     - S
     - ``cmu_band`` counts both brackets and keeps the nearer in frequency ratio; an end band is
       preset to its span's end before cal_fail. The band-step rule waits for the band plan.
     - Bench logic (model), tt / ss / ff sets: probe, sweep, ``reach_ends``, ``out_of_band``,
       ``cold_225/250/275`` and their ``w10_`` copies.
     - sweep and ``out_of_band`` pass at every set, ``calfail_flagged`` 1; lock at 225-275 MHz only
       with 10 ps windows, tt and ff (logic, model, to update).
     - partly: the committed sets do not lock (the detector's early window at tt and ff, the
       trim at ss; doc/failures.md, logic).
   * - R5
     - A fully starved stage gives g = 3-15 /V and K up to 3.75: a diverging sampled loop at ss.
     - S
     - vctrl steers part of the stage current (a fixed foot at vreg); C = 600 fF.
     - Bench range (``gN_per_v``, ``kN``, tt / ss / ff); bench loop (``g_per_v``, ``k_loop``,
       settling ratios).
     - K at 250 MHz 0.313 / 0.162 / 0.513 (bench model, schematic parameters, to update); g
       2.05-2.42 /V in bands 0-4 (range, tt, schematic); settling 0.64-0.68 a cycle at K 0.32
       (loop, tt, schematic, to update).
     - partly: K stays far below 2 and the tt settling matches it; g is above 1.5 /V +-30 %
       (pending ``ghalf_g``).
   * - R6
     - 34 dB of PSRR at 10 MHz with 0.115 V of dropout is not credible.
     - S
     - Pass gate held to vdd by the mirror, 1 nF output; budget: PSRR >= 26 dB at ss times the
       line's vreg sensitivity.
     - Bench model, row supply_jitter (tt / ss / ff); bench ldo (``psrr_10meg_db``, tt, ss);
       fault ``ldo_comp_wrong_node``.
     - ``supply_pp_ps`` 0.655 / 0.988 / 0.367 ps (model, to update); PSRR at 10 MHz -46.6 /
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
     - 390-396 cycles, worst 1.733 us at 225 MHz (logic ``w10_cold_*``, tt set, model, to
       update); ``model.lock_us`` (to update).
     - partly: ``model.lock_us`` is not recorded yet; the committed tt and ff sets do not lock
       (R4).
   * - R8
     - Stale detector and counter state at the release from free run pumps up to 110 fC.
     - S
     - preset and frun (rstp) reset both detectors and clear both arming counters; clr holds
       until the half's own g rise.
     - Bench counters (``hold_ok``, tt, ss); bench logic, every case (band, trims, cal and frun
       change only under preset or frun); the model's ``vctrl_in_span`` assertion.
     - ``hold_ok`` 1 (counters, tt, ss, schematic); ``w10_cold_*`` reach lock from free run with
       no assertion (logic, tt and ff sets, model, to update).
     - answered
   * - R9
     - A rippling arming counter arms late at ss: the 9th rise is caught and the loop locks at
       18x.
     - S
     - Johnson counter of tspc flops, all clocked by lvlup(a); arm at its 7th state.
     - Bench range (``arm_latency_ps``, tt / ss / ff); bench spe (arming hold and setup
       margins); bench loop (``edges_min``, ``edges_max``).
     - 24.1 / 36.6 / 16.9 ps against T/4 = 57 ps (range, tt / ss / ff, schematic); hold margin
       26.6 / 55.2 / 9.0 ps (spe, schematic); 16 edges a cycle at tt, ff (loop, schematic, to
       update).
     - partly: the ss loop counted 141-150 edges in 10 cycles, its detector firing at a's 8th
       fall (doc/failures.md, loop).
   * - R10
     - The whole-loop CI run costs 3-10 times the plan's estimate.
     - S
     - Bench loop_cost times a 2-cycle run; above 30 minutes a corner, the two-run path (bench
       loop_two_run).
     - Bench loop (``wall_s``), bench loop_cost.
     - 949-1116 s for 20 cycles at tt, ff (loop, README); 3208 s for 29 cycles at tt (loop,
       doc/failures.md) (to update).
     - partly: the whole run now takes about 53 minutes at tt, over 30; loop_two_run has not
       been run whole.
   * - R11
     - A stopped reference freezes the logic with lock asserted.
     - S
     - ``cmu_wdog``: a pclk-domain watchdog drops lock and raises lol after 15 pclk cycles with
       no reference toggle.
     - Bench logic ``stop_high``, ``stop_low`` and ``w10_stop_high``, ``w10_stop_low`` (tt
       set, model).
     - ``w10_stop_*`` pass (logic, tt, model, to update); ``stop_*`` with the committed set
       are listed misses (no lock: the early window).
     - answered
   * - R12
     - A prescaler that fails at the fastest band miscounts and steers the search wrong.
     - m
     - div16 to count 1.2 times the fastest band's top at ff: the band-plan work, not done.
     - Bench range (``ftop_ghz``, ``div16_ok``, tt / ss / ff).
     - ``div16_ok`` 1 / 1 / 0, 13.5 GHz asked at ff (range, schematic).
     - open: pending ``prescaler_ff``.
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
     - Flags change only during the later output's pulse (pfd, schematic); the ``w10_`` lock cases
       pass (logic, tt and ff sets, model, to update).
     - answered; the flag windows themselves are open (doc/failures.md, pfd and model).
   * - R15
     - The one-step spur formula is 2 dB optimistic for opposite errors of the halves.
     - m
     - Spurs from the computed edge sequence (``measure.spur_dbc``); e per half <= 1.5 ps.
     - ``tests/test_measure.py`` (spur tests); bench loop (``spur_fref_dbc``,
       ``spur_2fref_dbc``); bench spe, spe_mm.
     - -34.6 / -41.5 dBc (loop, tt), -35.3 / -35.0 dBc (loop, ff), schematic (to update); e
       after trim 0.05-0.53 ps (spe), worst seed 2.85 ps (spe_mm, tt).
     - answered; the 1.5 ps aim is missed under mismatch (spe_mm).
   * - C1
     - A missed arm leaves a detector latched with UP or DN, and the pairing never slips back.
     - S
     - Each detector is cleared with its arming counter at its own half's g rise, and held
       from preset or frun until that edge.
     - Bench counters (``hold_ok``); the model's detector state (``model/pfd.sv``) and
       ``one_armed_edge`` assertion; bench logic ``short_half``, ``w10_short_half`` (tt set).
     - ``hold_ok`` 1 (counters, tt, ss, schematic); ``w10_short_half`` passes (logic, tt, model,
       to update).
     - answered; ``short_half`` with the committed tt set is a listed miss (no lock).
   * - C2
     - A band chosen at one temperature runs out of tuning at the other (about 18 % needed at
       ss).
     - S
     - h >= s/2 + count error + the line's 0-105 C drift, by wider vctrl tuning: the band-plan
       work, not done.
     - Bench range with a band chosen at 0 C run at 105 C and the reverse (not built).
     - none
     - open: pending ``band_drift``.
   * - L1
     - At ss the loop counts 141 edges in 10 cycles: the restarted half runs 127-152 ps slow
       against the free-run fit, and the pump's up current fails near vhi.
     - S
     - Slowdown traced to the free-run deck (vreg's start, a missing wire load) and fixed;
       pump sources steered, reference Vgs/R; the model's law fitted on restarted halves.
     - Bench loop, row lock (ss); bench cp (up and down at vlo, vmid, vhi, tt / ss / ff); bench
       model (``restart_ratio_bN``).
     - Up 40.17 / 39.23 / 37.19 uA at ss (cp, schematic); restarted over free 1.007 / 1.001 /
       1.009 (model bench, schematic, to update); lock at ss (loop, to update).
     - partly: lock at ss not met (pending ``lock``, ``loop_ss``); the last ss run failed in the
       detector's fb side.
   * - L2
     - gi lacks the combiner input load that a carries, and some top nets carry no wire load:
       a fixed skew per detector that moves with the corner.
     - m
     - A combiner replica on each gi (Xocr_u, Xocr_l) and 4-unit loads on every top net
       (``spice/clockmult.spice``).
     - Bench loop (``e_u_ps``, ``e_l_ps`` at code 16, each corner); bench spe (``offset_ps``).
     - Before the fix -2.50 / -2.80 ps (tt), -4.78 / -4.81 ps (ff) (loop, schematic, to
       update); ``offset_ps`` -4.50 / -2.93 / -4.47 ps (spe, tt / ss / ff, schematic).
     - partly: the loop's e with the replica is not recorded; ss not locked.
   * - L3
     - The trim jumps 3.1 ps at code 15 to 16 against a 0.9 ps LSB: the search can end 2 ps
       from the best code.
     - m
     - A bank of unit gate capacitors on bit lines, bit i = 2^i units behind a 2^i-fin
       inverter; no node floats.
     - Bench pfd (``trim_worst_step_ps``, ``trim_lsb_ps``, tt / ss / ff).
     - Worst step 1.175 / 1.083 / 1.176 ps, LSB 1.057 / 1.061 / 1.100 ps (pfd, tt / ss / ff,
       schematic).
     - answered; the model bench's ss detector runs read bit 3 heavier than bit 4 (to update).
   * - L4
     - Bands span 2.1-8.4 GHz at tt and to 11.2 GHz at ff; binary loads leave 7.9 % overlap at
       ff; the prescaler fails at 13.5 GHz.
     - S
     - A narrower, geometric band plan: not done.
     - Bench range rows at every corner, plain and with doubled wires; C2's check in bench
       range.
     - Overlap 7.9 %, top 11.21 GHz, ``div16_ok`` 0 (range, ff, schematic).
     - open: pending ``band_overlap``, ``prescaler_ff``, ``band_drift``, ``wires2x``.
   * - L5
     - vreg follows vdd 1 %/% (its reference is a filtered vdd/2): each band must reach 5 %
       further.
     - m
     - A reference that does not follow the rail, or the cost stated in the band plan: neither
       done.
     - Bench ldo (``line_pct_per_pct``, tt, ss); bench range rows of the new band plan.
     - 1.00 / 1.01 %/% (ldo, tt / ss, schematic).
     - open: the band-plan work (pending ``band_overlap``).
   * - L6
     - A model that ignores the falling reference edge passes an agreement taken on preset
       settling alone.
     - m
     - After the locked cycles the rising reference edges step +20 ps in deck and model; 8
       cycles compared.
     - Bench loop (``agree_pct``, with bench model's step comparison);
       ``tests/test_benches.py``
       (``test_step_agreement_sees_a_model_that_ignores_the_falling_edge``).
     - The model's step response at tt / ss / ff (model bench, model, to update);
       ``agree_pct`` (loop, to update).
     - partly: ``agree_pct`` not recorded yet (pending ``model_agreement``).
   * - L7
     - A trim search on transistors (5 bits, 32 cycles, 20 seeds, 3 corners) costs about 140
       core-minutes.
     - m
     - Bench spe decides each bit from one compared cycle on transistors; ``make spe-literal``
       runs the whole search once at tt.
     - Bench spe (tt / ss / ff); bench spe_mm (tt); ``make spe-literal`` (tt).
     - 355 / 343 / 211 s (spe, tt / ss / ff); 1686 s (spe_mm, tt).
     - partly: the literal run's result is not recorded (doc/spe.md holds a placeholder);
       spe_mm takes 28 minutes.
   * - L8
     - ss presets taken from a model not yet built leave the ss lock unshowable.
     - m
     - Presets from a short run of three restarted halves (the restart fit, about 40 s).
     - Bench loop (``vctrl_u_start_v``, ``vctrl_l_start_v``), every corner.
     - Restart fit about 40 s a corner (loop, doc/failures.md, to update).
     - answered
   * - L9
     - A logic bench with no corner cannot fit parameters at each corner.
     - m
     - Sets ``tests/cases/model_{tt,ss,ff}.svh`` written by ``tests/cases/gen_model_params.py``
       (``make model-params``) from bench model's block runs.
     - Bench logic at each set; ``tests/test_model_bench.py`` (gen_model_params tests); bench
       model, row lock_time.
     - 51 case runs, 24 listed misses (logic, model, to update); ``model.lock_us`` (to update).
     - partly: ``model.lock_us`` is not recorded; the tt and ff sets do not lock (R4).
   * - L10
     - A row can stand unmet at a release only with out_of_reach in its locked row, which the
       project cannot edit.
     - m
     - Three recorded attempts for a row out of reach, the row named in ``signoff/pending``;
       the locked file gets the record.
     - ``signoff/pending``; doc/failures.md.
     - No row has three recorded attempts.
     - partly: no row has reached that state, so no record exists yet.
   * - L11
     - The combiner's inputs sit after the loops' measuring point: their mismatch skew enters
       DJ and the 250 MHz spur, and no seeded run covers it.
     - m
     - A seeded run of the combiner in bench spe_mm; bench model adds six sigma to DJ
       (``dj_lock_skew_ps``).
     - Bench spe_mm (``ocomb_skew_sigma_ps``, tt); bench model (``dj_lock_skew_ps``).
     - Sigma 0.69 / 0.30 ps at ckout's rise / fall (spe_mm, tt, schematic);
       ``dj_lock_skew_ps`` (model, to update).
     - partly: the model's DJ with the skew is not recorded yet.
   * - L12
     - Settling creeps at 0.87 a cycle after a first K of 0.35; a half still moving 0.5 ps a
       cycle after 10 cycles fails lock.
     - S
     - The deck starts from its operating point, the regulator at the line's current (no uic
       kicks, no vreg creep).
     - Bench loop (``settle_ratio_early_u/l``, ``settle_ratio_late_u/l``); ``tests/test_benches.py``
       (``test_settling_*``).
     - Early / late 0.64 / 0.64 upper, 0.68 / 0.66 lower (loop, tt, schematic, to update).
     - partly: one ratio shown at tt; ss and ff not recorded.
   * - L13
     - Nulling e alone leaves the start latency (about 1 ps) in every handover.
     - m
     - The start latency matched instead (L - H2 near 0, R2), so e = 0 leaves no handover
       excess.
     - Bench loop (``dj_pp_ps``, ``l_minus_h2_u_ps``, ``l_minus_h2_l_ps``); bench model
       (``dj_lock_ps``).
     - DJ 4.13 / 5.09 ps at code 16 (loop, tt / ff, schematic, to update); L - H2 as in R2.
     - partly: the loop deck holds code 16, so no run measures DJ after trim.

Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification (no simulation behind them), kept
where they held for the plan as written. Each one's state and the run that answers it are
in the table above (rows C1 and C2).

C1. A missed arm leaves a phase detector mispaired
--------------------------------------------------
In the plan, only preset and free run reset the phase detectors. If a half is released in
the middle of a reference cycle (or one reference half is short), its arming counter can
miss an edge, leaving a detector latched with UP or DN. Because each run allows only one
armed edge, the pairing of detector edges never slips back into place. The half then stays
at one end of its tuning range. The transistor loop starts within +-30 ps, and the model
counts charge per comparison, so neither would show the fault.

Rule adopted: each phase detector is cleared together with its arming counter at its own
half's g rise. After preset or free run, both stay cleared until that edge (``clr`` of the
arming block).

Still to build: the model keeps the detector's state, and a case with a short reference
half.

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
