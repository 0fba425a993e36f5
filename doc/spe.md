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

**On the 20 nm cells** (the pump's steering alike, the counter's clock load copied by gates, the
cal mux at 5 + 5 fins, the redrawn comparator; bench spe, work runs on 9eb01de, one corner a run,
schematic transistors; the table after this one is the cells before the redraw):

| figure | tt | ss | ff |
|---|---|---|---|
| `spe_ps`, worst of vlo / vmid / vhi at the code found | 3.58 ps | 2.55 ps | 4.05 ps |
| `spe_vlo_ps` / `spe_vmid_ps` / `spe_vhi_ps` | +3.58 / +1.56 / -0.51 ps | +2.55 / +0.96 / -0.68 ps | +4.05 / +1.24 / -2.00 ps |
| `offset_ps` (code 16, vmid; project row offset_untrimmed, +-3 ps) | +1.56 ps | +0.96 ps | +1.24 ps |
| `offset_vlo_ps` / `offset_vhi_ps` | +3.61 / -0.60 ps | +2.58 / -0.68 ps | +4.04 / -2.06 ps |
| code found (`trim_code`) | 16 | 16 | 16 |
| trim LSB seen in cal (`trim_lsb_cal_ps`) | 1.07 ps | 1.17 ps | 0.86 ps |
| normal minus cal at the code found (`normal_minus_cal_final_ps`) | 1.79 ps | 1.67 ps | 1.69 ps |
| read-out threshold (`readout_threshold_mv`) | -0.33 mV | -0.40 mV | -0.29 mV |
| arming hold / setup margin from clr_u's fall (rows arm_hold, arm_setup) | 38.6 / 210.3 ps | 77.7 / 170.9 ps | 15.1 / 234.0 ps |
| ngspice runs / wall time, eight runs on the machine | 12 / 383 s | 13 / 423 s | 12 / 390 s |

The pump is preset to each level through the preset selector, whose pins the deck ties to the
vdd net (written as a braced parameter they had been a floating node, and at vhi ngspice found
no operating point; doc/failures.md). The offset falls by 4-6 ps from vlo to vhi, so the code
found at vmid leaves the loop's error largest when it locks near vlo. Bench spe_mm on the same
cells (tt, seeds 1-20): worst error after trim 3.69 ps, offset before trim sigma 5.34 ps (6.20 ps
from the codes), codes 2-24, least reach 2 codes (seed 13).

| figure (bench spe, schematic transistors) | tt 0.7 V 25 C | ss 0.665 V 105 C | ff 0.735 V 0 C |
|---|---|---|---|
| `spe_ps` (after trim, at the pins) | 0.68 ps | 0.32 ps | 0.84 ps |
| `offset_ps` (code 16, before trim) | -3.46 ps | -1.89 ps | -3.38 ps |
| code found (`trim_code`) | 20 | 18 | 20 |
| `dq_per_ps_fc` at code 16 | 0.0580 fC | 0.0448 fC | 0.0719 fC |
| trim LSB seen in cal (`trim_lsb_cal_ps`) | 0.97 ps | 0.92 ps | 1.01 ps |
| normal minus cal at the code found (`normal_minus_cal_final_ps`) | 0.62 ps | 0.81 ps | 1.17 ps |
| read-out threshold, ps at the pins (`readout_threshold_ps`) | -0.08 ps | -0.02 ps | -0.11 ps |
| comparator offset / hysteresis (`cmp_offset_mv`, `cmp_hysteresis_mv`) | +0.164 / 0.02 mV | +0.010 / 0.34 mV | +0.191 / 0.04 mV |
| vctrl - vmid 55 ps after the release (`preset_release_mv`) | 0.41 mV | 0.06 mV | 0.73 mV |
| arming hold / setup margin at the fb flop (`arm_hold_margin_ps`, `arm_setup_margin_ps`) | 26.7 / 222.1 ps | 55.3 / 193.1 ps | 9.0 / 239.9 ps |
| ngspice runs / wall time (sum of the runs) | 6 / 174 s | 6 / 178 s | 6 / 175 s |
| before the mux and preset changes (CI run at a946958): spe / offset / code | 1.71 / -3.56 ps / 21 | 2.47 / -1.81 ps / 20 | 1.90 / -3.56 ps / 21 |

The search's trials at tt (vctrl's move a cycle, uV): 16: +368, 24: -381, 20: -6, 22: -181,
21: -81. The cal mux's y gate, twice its x gate, brings cal mode's fb edge forward by about the
difference between g's and a's edges, so the code that nulls cal mode now lies near the
normal-mode null: normal minus cal at the code found 0.62 / 0.81 / 1.17 ps, against 2.28 ps at tt
with equal gates on the same pump (bench spe, tt, this session) and 1.62 / 2.14 / 1.74 ps in the
table this one replaces. The trim LSB seen in cal fell by 8 % at tt (0.97 against 1.05 ps). The
read-out threshold is smaller at every corner: the preamplifier of the pump's preset buffer now
runs with en, so its release no longer kicks vp and vmid in the 160 ps before the strobe (the
product strobes 128 ns after the release, when vmid has recovered; `preset_release_mv` is
vctrl - vmid 55 ps after the release, so it held that kick as well as the buffer's offset). The
wall times are from one machine shared by about six other ngspice runs.

The paragraphs below, up to the next heading, describe runs on the cells before these changes.

The previous bench (8 ngspice runs a corner: two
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

| figure (bench spe_mm, tt, seeds 1-20, schematic transistors) | value | before the mux and preset changes |
|---|---|---|
| `spe_worst_ps`, normal mode at the code found (limit 5 ps) | **3.56 ps (seed 2): met** | 6.78 ps (seed 2; 7.26 ps in the CI run at a946958) |
| mean / sigma of that error | +0.55 / 1.73 ps | +2.16 / 2.27 ps |
| `offset_sigma_ps`, before trim (cal mode, at the pins' equivalent) | 4.06 ps, mean -3.14 ps | 4.39 ps, mean -1.80 ps |
| codes found | 13 to 29 | 12 to 30 |
| cal-mode estimate's miss of the normal-mode zero (`normal_cal_spread_ps`) | 1.21 ps sigma | 1.56 ps sigma |
| of which the cal mux's normal against cal path (`tg_shift_sigma_ps`) | 0.13 ps sigma | 0.42 ps sigma |
| normal minus cal without mismatch, code 16 (`normal_minus_cal_ps`) | 0.32 ps | 1.9-2.2 ps |
| comparator offset with its product loads (`cmp_offset_sigma_mv`) | 1.50 mV | 1.54 mV |
| read-out threshold at the pins (`readout_sigma_ps`) | 1.03 ps sigma | 1.55 ps sigma |
| combiner input skew at ckout's rise / fall (`ocomb_skew_sigma_ps`) | 0.69 / 0.30 ps sigma | 0.69 / 0.30 ps sigma |
| pump charge per ps at the pins, no mismatch (`dq_per_ps_fc`) | 0.0573 fC | 0.0561 fC |
| normal-mode runs at the seeds' codes (`normal_runs`) | 26 | 27 |
| ngspice runs / wall time (one thread, load about 7) | 72 / 1242 s (21 min) | 73 / 1453 s (24 min, load 8) |

Per seed (code, error after trim ps): 1: 13, -2.90; 2: 28, +3.56; 3: 22, +1.96; 4: 15, +0.87;
5: 13, +0.77; 6: 20, -0.17; 7: 18, -1.34; 8: 18, +1.11; 9: 16, -0.26; 10: 25, +0.81; 11: 14,
-1.12; 12: 29, +2.82; 13: 17, +2.91; 14: 17, -1.53; 15: 20, +0.75; 16: 18, -1.81; 17: 23, +2.44;
18: 27, -0.11; 19: 25, +0.76; 20: 20, +1.55.

Two design changes close the row (doc/failures.md, spe and cp, records each attempt):
- The pump's preset buffer: its offset while preset, not the release, was most of the read-out's
  spread (4.1 mV sigma over seeds 1-20; the release moves out by under 0.1 mV). A 256-fin, 80 nm
  input pair and its preamplifier running with en bring it to 2.6 mV: read-out 1.55 -> 1.03 ps
  sigma. Alone, it closed seed 13 (7.26 -> 4.12 ps) but not seed 2 (6.65 -> 6.66 ps; scratch runs
  of this bench's functions, tt).
- The cal mux: with mismatch on the two muxes alone, seed 2 read 2.96 ps against 1.79 ps with it on
  the two level-ups alone; the mux was most of the a-versus-g difference. Pass gates of 5 fins on
  x and 10 on y cut the mux's share (tg shift 0.42 -> 0.13 ps sigma) and, y being twice x, move
  cal mode's fb edge forward by about the normal-minus-cal difference, which was the error's mean
  (+2.16 ps): normal minus cal 1.91 -> 0.32 ps without mismatch, mean error +0.55 ps.

What stays, largest first: the a-versus-g difference through the fb side (1.21 ps sigma; seed 12's
estimate missed by -2.69 ps), the read-out (1.03 ps sigma: the comparator's offset, 1.50 mV sigma, and the preset
buffer's 2.6 mV), the search's half-LSB rounding (up to 0.5 ps). Seed 2 sits at +3.56 ps: its
comparator offset -2.32 mV and its preset offset add, and it misses its estimate by -1.50 ps.
Seed 2 at half the step (1 ps; a scratch run of this bench's functions, the nominal path and
seed 2 only, 255 s): the same code, 3.65 ps against 3.56 ps, normal minus cal 0.34 against
0.32 ps. The worst seed has 1.44 ps of margin at 20 seeds; the tail beyond them is not known (1.73 ps
sigma around a +0.55 ps mean puts 5 ps at about 2.6 sigma).

Earlier figures: those recorded before the pump's redesign (worst 2.85 ps, offset sigma 4.16 ps,
read-out 0.63 ps sigma) came from the previous bench, which no longer runs on today's cells (seed
2's threshold lies outside its +-6 mV); it read each seed with one normal run within 3 ps of the
zero and the slope without mismatch, which missed seed 1 by 1.05 ps. A first version composed
each seed's normal-mode error from its cal-mode charge; normal-mode runs missed that by up to
2.9 ps (doc/failures.md, spe), so every seed runs normal mode.

`benches/spe.py combiner_skew_sigma(corner, seeds)` returns the combiner's sigma (and each
seed's skews) for the model's DJ: the rising-edge figure is the one that lands on the clock
driver's and the prescaler's edges.

Cost: 21 minutes of ngspice on one core at load about 7 (24 minutes at load 8 before these
changes), against the 10 that were asked (the previous bench: 28 minutes at load 4-5, on the
previous cells). From the run before these changes: the 21 searches take 610 s (5 cal cycles,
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
