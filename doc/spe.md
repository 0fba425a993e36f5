# Static phase error at the flip-flop pins (benches spe, spe_mm)

`benches/spe.py`, command benches `spe` (every corner) and `spe_mm` (tt, seeds 1-20). Every
figure below comes from schematic transistors; each row names its bench and corner.

## What the bench holds

One loop's detector path, the upper loop's, as `spice/clockmult.spice` draws it: the reference
through the kit's BUFx4 into the reference gate and both flip-flops (lsff); a's timing from a
source through a kit buffer on vreg into a real delay stage (dstage, band 3, its vctrl at vmid),
the line's last stage, so that a has the product's edge; the combiner on a_u and its replica on
gi_l (their outputs into 2.5 fF, the clock driver's input); both cal muxes, both level-ups, the
arming counter (edgecnt) on the fb level-up and the ref side's replica of its clock load
(`ck_load`, read from the top level); the detector, the pump, the 600 fF capacitor, the
comparator; the regulator (vreg, vmid) and the preset selector. Wire loads as the top level
states them (4 units between blocks, 2 inside the half). The pins are a_u (feedback) and gi_l
(reference); e = a_u's 8th rise minus gi_l's rise, both at vreg/2.

Every run starts as the logic does: preset and the counters' reset held at the operating point
and released at 20 ps, ref high (with the clocks high the operating point failed); the first rise
of g_u clears the counter and the detector. Every path deck starts in one state, the search's
(cal = 1, code 16; a normal run moves its cal and trim bits to its own at 5 ps, under preset), so
all share one operating point: the first deck's, printed in its log, starts the others as
.nodeset. It is a first guess only: each deck solves its point again, in a few iterations where
gmin or source stepping took about 2000 (9 s a run at tt). A seed starts from the point without
mismatch; the read-out decks from their own first point.

- **Trim search (cal mode), as the logic does it, one compared cycle a trial.** cal = 1 for the
  whole run; each cycle is a rise of ref (g_u: the clear) and a fall (gi_l into both sides: the
  compare). After each compare the run stops; vctrl's move over one 4 ns cycle is the charge into
  the loop capacitor over the window plus the idle current over the rest of the cycle, over the
  capacitor; the bit is kept when 32 such moves exceed the read-out threshold; the register bits
  are set for the next trial and the run resumes. Five trials in one transient (SAR from the MSB,
  start 16). The Python search (`sar`, tested) must agree with the run's, trial by trial.
- **Read-out threshold, from the comparator's own short run.** The pump preset to vp and
  released, the capacitor's bottom plate stepped by d, the comparator strobed through a kit
  buffer; d by bisection, 7 runs over +-12 mV after a 0 (a seed's release step reaches 7 mV), 5
  runs over +-2 mV around that threshold after a 1; the bench fails when every run reads the
  same. The threshold is the comparator's offset less the preset's release step, for each state
  of the comparator's output latch (its last decision); the search uses the one for the last
  decision.
- **Normal mode, the half's whole run.** From ref's rise a toggles 8 times, the counter arms the
  detector, and a's 8th rise meets gi_l's. a's first eleven half periods are 75 ps and its last
  four, from the 6th rise, 125 ps (4 GHz); ref's high phase is shortened alike. The counter's last
  edges, the arming and the compare keep their timing: the arming margins did not move (0.01 ps,
  every corner), and at ss a run far from zero (e = 47 ps) moved e by 0.03 ps against a's 16
  half periods at 125 ps. e is swept by a's timing. At code 16 the first run is placed at the
  cal-mode estimate and the second at the zero that the first gives with a guessed slope (at
  least 4 ps from the first); the skew at zero net charge is the secant's zero (`zero_by_runs`,
  a third run where it lies over 2 ps outside the runs). At the code found one run is placed at
  the prediction from code 16 and read with code 16's slope; a second, with the secant, where it
  lands over 1 ps from its zero (`zero_near`).
- `offset_ps`: that skew at code 16, signed. `spe_ps`: its magnitude at the code found.
  `dq_per_ps_fc`: the pump charge per ps of skew at the pins near zero, for the model.

The team's aim: the trim nulls the detector seen at the pins (e = 0). The flip-flop's start
latency is matched in another branch, so that e = 0 also leaves no excess on the handover period
(the handover period exceeds the halves' own by (L - T/2) - e).

## Bench spe, per corner

| figure (bench spe, schematic transistors) | tt 0.7 V 25 C | ss 0.665 V 105 C | ff 0.735 V 0 C |
|---|---|---|---|
| `spe_ps` (after trim, at the pins) | 1.80 ps | 2.24 ps | 2.05 ps |
| `offset_ps` (code 16, before trim) | -2.37 ps | -0.97 ps | -2.39 ps |
| code found (`trim_code`) | 20 | 19 | 20 |
| `dq_per_ps_fc` at code 16 | 0.0555 fC | 0.0430 fC | 0.0688 fC |
| trim LSB seen in cal (`trim_lsb_cal_ps`) | 1.01 ps | 0.96 ps | 1.05 ps |
| normal minus cal at the code found (`normal_minus_cal_final_ps`; 0.55 ps of it by design) | 1.62 ps | 2.14 ps | 1.74 ps |
| read-out threshold, ps at the pins (`readout_threshold_ps`) | -0.36 ps | -0.30 ps | -0.40 ps |
| comparator offset / hysteresis (`cmp_offset_mv`, `cmp_hysteresis_mv`) | -0.034 / 0.18 mV | -0.170 / 0.35 mV | +0.010 / 0.15 mV |
| preset release step (`preset_release_mv`) | 1.02 mV | 0.39 mV | 1.83 mV |
| arming hold / setup margin at the fb flop (`arm_hold_margin_ps`, `arm_setup_margin_ps`) | 26.6 / 222.2 ps | 55.2 / 193.4 ps | 9.0 / 240.0 ps |
| ngspice runs / wall time (sum of the runs) | 6 / 206 s | 6 / 184 s | 6 / 209 s |
| the previous bench on the same cells: spe / offset / wall time | 1.81 / -2.18 ps / 342 s | 2.20 / -0.91 ps / 282 s | its first normal run's operating point failed |

The search's trials at tt (vctrl's move a cycle, uV): 16: +354, 24: -390, 20: -16, 22: -189,
21: -89 (the same to 1 nV in both benches); the code found is the largest code still early, and
the half unit that the ref side drops in cal moves that floor to the code nearest the null. The
wall times are from one machine shared by about eight other ngspice runs (load 8); the same
bench at tt took 159 s at load 7 (spe 1.79 ps, offset -2.19 ps: its code-16 runs then were
still placed at +-2 ps around the estimate). The previous bench (8 ngspice runs a corner: two
more read-out runs each, normal runs with a at 4 GHz from ref's rise, two runs at the code found,
and the operating point solved from nothing in every deck) took 342 and 282 s at tt and ss in
the same session, and failed at ff (gmin and source stepping, in its first normal-mode deck).

Where a run goes at tt: the read-outs 17 + 12 s (7 and 5 runs of 600 ps on about 100 devices),
the search 61 s (2.55 ns, its operating point from source stepping about 10 s of it), each
normal run 34-39 s (1.9 ns). Every deck steps at its 1 ps limit nearly everywhere (2528 points
for the previous 2.4 ns normal run), so a run's cost follows its simulated time; .save keeps
only the vectors that the measures read.

The figures against the previous bench: spe within 0.04 ps at tt and ss; offset -2.37 against
-2.18 ps at tt (-0.97 against -0.91 at ss), where the new one is the closer: a normal run at
code 16 at e = -2.362 ps reads -0.55 uV (0.006 ps), one at -2.171 ps +16.2 uV (0.18 ps). The
two runs placed around the zero now are 4.4 ps apart with the second 0.3 ps from it; the
previous bench's pair read the secant across a wider span. Before the pump and regulator were
redesigned the previous bench read spe 0.05 / 0.53 / 0.22 ps and offset -4.50 / -2.93 / -4.47
ps (codes 20 / 19 / 20).

Step halved at tt (1 ps to 0.5 ps, this bench, 369 s): the same code, every trial's charge
within 1.7 uV (0.02 ps), offset -2.371 and -2.352 ps, spe 1.800 and 1.812 ps, dq_per_ps 0.0555
and 0.0556 fC, arming margins within 0.03 ps. At 2 ps (the step of bench spe_mm), on the cells
before the pump's redesign: offset 0.12 ps from 1 ps, the same code, every trial within 6 uV.

## Bench spe_mm, tt, seeds 1-20

Every transistor of the deck's IP carries delvtrand at 18 mV*sqrt(60 nm/(nfin*L)), drawn per
device from its path and the seed (benches/mismatch.py). Per seed: the read-out threshold, the
search in cal mode, then normal mode at the code found: a run placed at the seed's estimate, read
with the slope found without mismatch, and a second run, read with the two runs' secant, where
the first lands over 1.5 ps from its zero. The step is 2 ps. The seeded runs of the cal mux (its
normal path against its cal path) and of the combiner (its two inputs) hold 20 copies each in
one run.

| figure (bench spe_mm, tt, seeds 1-20, schematic transistors) | value |
|---|---|
| `spe_worst_ps`, normal mode at the code found (limit 5 ps) | 6.78 ps (seed 2; seed 13 6.49 ps): not met |
| mean / sigma of that error | +2.16 / 2.27 ps |
| `offset_sigma_ps`, before trim (cal mode, at the pins' equivalent) | 4.39 ps, mean -1.80 ps |
| codes found | 12 to 30 |
| cal-mode estimate's miss of the normal-mode zero (`normal_cal_spread_ps`) | 1.56 ps sigma |
| of which the cal mux's normal against cal path (`tg_shift_sigma_ps`) | 0.42 ps sigma |
| comparator offset with its product loads (`cmp_offset_sigma_mv`) | 1.54 mV |
| read-out threshold at the pins (`readout_sigma_ps`) | 1.55 ps sigma |
| combiner input skew at ckout's rise / fall (`ocomb_skew_sigma_ps`) | 0.69 / 0.30 ps sigma |
| pump charge per ps at the pins, no mismatch (`dq_per_ps_fc`) | 0.0561 fC |
| normal-mode runs at the seeds' codes (`normal_runs`) | 27 |
| ngspice runs / wall time (sum of the runs, load 8) | 73 / 1453 s (24 min) |

Per seed (code, error after trim ps): 1: 12, -2.67; 2: 30, +6.78; 3: 23, +3.75; 4: 15, +2.00;
5: 13, +2.71; 6: 19, -0.08; 7: 19, +0.49; 8: 19, +3.65; 9: 17, +1.36; 10: 25, +2.05; 11: 14,
-0.20; 12: 27, +1.82; 13: 19, +6.49; 14: 17, +0.01; 15: 21, +3.22; 16: 18, -0.09; 17: 23,
+3.92; 18: 29, +2.56; 19: 25, +2.26; 20: 20, +3.26.

What stays after trim, largest first: the read-out (1.55 ps sigma: the pump's preset release
step under mismatch, +7.0 mV at seed 2, less the comparator's offset, -2.5 mV there, puts the
threshold at -9.6 mV, 3.2 ps at the pins); the difference between a's and g's edges through the
fb side's mux, level-up and clock buffer, which mismatch moves (1.56 ps sigma: the trim sees g's
edge on both sides in cal, a's on the fb side in normal mode; -3.0 ps at seed 2); the search's
half-LSB rounding (up to 0.55 ps). Seeds 2 and 13 miss the 5 ps row (doc/failures.md, spe). The
figures recorded before the pump's redesign (worst 2.85 ps, offset sigma 4.16 ps, read-out 0.63
ps sigma) came from the previous bench, which no longer runs on today's cells (seed 2's
threshold lies outside its +-6 mV); it read each seed with one normal run within 3 ps of the
zero and the slope without mismatch, which missed seed 1 by 1.05 ps. A first version composed
each seed's normal-mode error from its cal-mode charge; normal-mode runs missed that by up to
2.9 ps (doc/failures.md, spe), so every seed runs normal mode. The combiner's figures are those
of the previous bench on today's cells (0.688 / 0.300 ps): its runs are unchanged.

`benches/spe.py combiner_skew_sigma(corner, seeds)` returns the combiner's sigma (and each
seed's skews) for the model's DJ: the rising-edge figure is the one that lands on the clock
driver's and the prescaler's edges.

Cost: 24 minutes of ngspice on one core at load 8, against the 10 that were asked (the previous
bench: 28 minutes at load 4-5, on the previous cells). The 21 searches take 610 s (5 cal cycles,
2.55 ns at 2 ps, about 28 s each), the 29 normal runs 639 s (1.9 ns, about 21 s each; 1.35 a
seed), the 21 read-outs 165 s (7 runs of 600 ps), the cal mux's and the combiner's seeded runs
40 s. Ten minutes leave 23 s a seed, less than its search alone: the logic's five trials and a
normal run at the code found cost about 5 ns of the whole path a seed at 2 ps, where the
solver steps at its limit nearly everywhere. What was cut: every deck's operating point (about
2000 iterations, 9 s, in every path deck of the previous bench) now comes from the
first deck's; the normal runs are 1.9 ns instead of 2.4 ns; the read-out's two end runs are gone.
What was not done: a coarser step (2 ps already moved the offset 0.12 ps from 1 ps), fewer
seeds (the specification asks for 1-20), or composing the normal-mode error from cal mode
(misses 3 ps).

## The literal search at tt (make spe-literal, outside CI)

One run of `make spe-literal` (bench spe with `--at literal=1`, tt, schematic transistors, the
bench and cells as of the commit that moved the model's detector pins to 120 ps, before the
flag rework and the bench's cost cuts; 5696 s on one thread at load 8): the whole search as the
logic runs it, 32 pumped comparisons a bit and the comparator strobed after each, against the
short search of the same bench (52 s).

| bit | code tried | literal: comparator, vctrl - vmid (mV) | short search's prediction (mV) |
|---|---|---|---|
| 4 | 16 | 1, +10.46 | +12.66 |
| 3 | 24 | 0, -12.60 | -11.57 |
| 2 | 20 | 0, -0.83 | +0.06 |
| 1 | 18 | 1, +4.72 | (paths parted) |
| 0 | 19 | 1, +2.02 | (paths parted) |

The literal search ends at code 19, the short one at 20 (`codes_agree = 0`): they part at code
20, where the literal run's 32 comparisons end 0.83 mV below vmid and the short prediction
0.06 mV above it, both within 0.3 ps of the null at the pins, so code 20 lies on the null within
the pump's scatter and either code is within one LSB (1.06 ps) of it. The short search predicts
the first two bits' vctrl within 2.2 and 1.0 mV. Not matched: the codes; the short search's
per-bit figure does not carry the pump's charge scatter over 32 comparisons (about 1 mV here).

## The cal path (review R1)

The plan feeds one g edge into both detector sides ahead of the level-ups; the first detector
had its cal mux inside the pfd, after them. With the stated mismatch (18 mV*sqrt(60 nm/(nfin*L))
on each of a level-up's 4 devices, 40 level-ups in one run, rising edge into 1.1 fF) a level-up
reads 0.37 ps sigma and a pair 0.47 ps sigma at tt (0.49 and 0.63 ps at ss), the worst of 20
pairs 1.55 ps (2.07 ps at ss): a third of the 5 ps row, untrimmed, beside the comparator's
share. The mux moved ahead of the level-ups (leaf `calmux`, one on each side of each loop);
what stays outside the trim is the mux's normal path against its cal path (`tg_shift_sigma_ps`
in spe_mm) and the difference between a's and gi's edges at the pins (normal minus cal, above).

## Not run here

Doubled wire loads; the crossings of the specification's ranges; seeds at ss and ff; the lower
loop (the same cells, fed by gi_u and a_l); a literal search at ss or ff.
