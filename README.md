# clockmult: a 16x forwarded-clock multiplier on ASAP7

A clock multiplier IP for the transmit side of a die-to-die link. It makes 3.6-4.4 GHz (16x)
from a 225-275 MHz reference, on ASAP7 LVT FinFETs at 0.7 V (+-5 %), 0-105 C. The technique is
the edge-realigned gated oscillator: two level-sensitive NAND/AND flip-flops each carry a
current-starved delay line; one runs while the reference is high, the other while it is low,
and every reference edge restarts the oscillator, so period error never builds up past half a
reference cycle. Each half has its own loop (armed phase detector, charge pump, one capacitor)
that lands its 8th rising edge on the other half's start. A synthesisable controller starts the
regulator, searches the band, trims both detectors' offsets and watches the lock.

```
 vdd -> ldo -> vreg 0.55 V (oscillator domain);  vmid / vlo / vhi -> vpsel -> vp (preset level)
 ref -> refgate -- g_u -> ghalf_u: lsff + 2 dstage -- a_u --+
  frun --'     '-- g_l -> ghalf_l: lsff + 2 dstage -- a_l --+-> ocomb: NAND, level-up, buffer -> ckout
                                                            '-> div16 (tspc) -> pclk -> logic
 upper loop: calmux(gi_l) -> lvlup -> pfd_u.ref    calmux(a_u | gi_l in cal) -> lvlup -> pfd_u.fb, edgecnt_u
             pfd_u -> cp_u -> C_u 450 fF = vctrl_u -> ghalf_u;  cmp_u: vctrl_u against vmid
 lower loop: the same with the halves swapped
 both pumps' current: ref -> scref (C_ref 65.5 fF filled and emptied once a cycle) -> ib_u, ib_l: Icp = 8 C_ref vdd/2 fref
 logic (rtl/cmu_ctrl): sequencer, band search on pclk, trim search on cmp_u/cmp_l,
             lock and loss-of-lock on the window flags, reference watchdog, registers
```

## Results

Every figure names its run and its source: **schematic** (xschem leaves and hand-written
composites on the kit's transistors, with stated wire loads, in ngspice), **model** (the
real-number model in Icarus, its parameters from block runs on schematic transistors at the
same corner; `model/noise.py` for RJ, an estimate) or **routed** (the logic, placed and routed
by the kit's stock OpenROAD flow and timed by it). The analog blocks are not laid out. Corners: tt 0.7 V
25 C; ss 0.665 V 105 C, R and C x1.2; ff 0.735 V 0 C, x0.8. The pumps' current comes from a switched-capacitor
reference (Icp = 8 C_ref vdd/2 fref, scref), so K holds 0.29-0.51 over corners and 225-275 MHz;
the loop capacitor is 450 fF x kc.

**The table below is CI run 9's**: `bash .ci/run` on a clean clone of 95a286a (empty HOME, 8 cores,
alone), on the cells redrawn at 20 nm with junctions, the pump's steering wired alike and the
loop at its trimmed codes (schematic unless a row says model or routed). It ended
`SIGNOFF PASS clockmult` (spec 38 of 38 items, faults 4 of 4); `make test` took **247.5 CPU-minutes**
(14736 s user, 116 s system) and 69.5 min of wall time, the longest bench at a corner the loop
(37.4 / 37.0 / 36.2 min at tt / ss / ff). Both are over the budget of 180 CPU-minutes and 30
minutes a bench and corner (signoff/pending, signoff_cost). CI run 10 (daf9d1a, a slower 8-core
machine, six benches at once) printed every figure of the table equal to CI run 9's.

The loop takes the specification's two-run path at the trim codes that its own cal-mode search
finds on transistors (five trials a half from code 16, one compared cycle a trial). Run 1, in
ngspice: every block on transistors except each half, its arming counter and the prescaler,
which are stand-ins fitted at the corner to restarted halves on transistors and emit only the
edges that the detector and counters use, so the time step floats; from +-30 ps for the cycles
that K needs, then 3 runs judged by the lock rule. Run 2, transistors alone, from run 1's last
vctrl, in one transient: it settles until each half's |e| <= 1.5 ps and moves under 0.3 ps a
cycle (at most 10 cycles), then five measured cycles, one unstepped, and four after a +20 ps step
of the rising reference edges, all at 1.25 ps steps. locked = run 1's lock rule, the lock rule
over run 2's cycles before the step, and each half's correction of the step.

| row (limit) | tt | ss | ff | bench | source |
|---|---|---|---|---|---|
| lock: run 1's lock rule, run 2's cycles before the step, both halves' step corrections (1) | **1** | **1** | **1** | loop (two-run path) | schematic (run 1 with fitted stand-ins for the halves, counters and prescaler; run 2 all transistors) |
| trim codes found by the loop's cal-mode search, upper / lower; the model's (project row: within 1) | 16 / 16; 16 / 16 | 16 / 17; 16 / 16 | 16 / 16; 16 / 16 | loop | schematic and model |
| DJ after trim, pk-pk period over 5 locked cycles (<= 10 ps; stretch 7) | 5.42 ps | 6.49 ps | 8.14 ps | loop run 2 | schematic |
| spur at 250 / 500 MHz after trim (<= -28 dBc; stretch -31) | -34.5 / -38.7 dBc | -32.9 / -35.6 dBc | -34.9 / -35.5 dBc | loop run 2 | schematic |
| power, the IP's own supply (<= 8 mW) | 0.353 mW | 0.326 mW | 0.409 mW | loop run 2 | schematic |
| model agreement on a +20 ps rising-edge step, 4 cycles (<= 20 %) | 5.3 % | 2.8 % | 5.7 % | loop run 2 | schematic and model |
| decay ratio: the model's loop gain per cycle over the transistors', worst half (project row, 0.8-1.25) | 0.877 | 0.937 | 0.861 | loop run 2 | schematic and model |
| loop gain per cycle from the step response, upper / lower | 0.46 / 0.47 | 0.34 / 0.33 | 0.52 / 0.53 | loop run 2 | schematic |
| e at the flip-flop pins after trim, upper / lower | +0.29 / +0.31 ps | -0.38 / +0.62 ps | -0.21 / -0.00 ps | loop run 2 | schematic |
| start latency less a's high phase in the loop, upper (lsff budget 1 ps) | +3.67 ps | +4.39 ps | +5.07 ps | loop run 2 | schematic |
| K = 8 g T Icp / C in the lock band, least / greatest over 225, 250, 275 MHz (project rows, >= 0.28 / <= 0.52) | 0.415 / 0.454 | 0.293 / 0.337 | 0.465 / 0.508 | range | schematic |
| static phase error after trim, worst of vlo / vmid / vhi (<= 5 ps) | 3.58 ps | 2.55 ps | 4.05 ps | spe | schematic |
| offset before trim at vmid (project row, +-3 ps) | +1.56 ps | +0.96 ps | +1.24 ps | spe | schematic |
| arming hold / setup margin from the counter's clear (project rows, >= 1 ps) | 38.6 / 210.3 ps | 77.7 / 170.9 ps | 15.1 / 234.0 ps | spe | schematic |
| static phase error after trim, worst of 20 seeds (<= 5 ps) | 3.69 ps | | | spe_mm | schematic |
| offset sigma before trim, 20 seeds; least reach of a seed's code to the bank's ends (project row, >= 2 codes) | 5.34 ps; 2 codes | | | spe_mm | schematic |
| supply jitter, 20 mV pk-pk at 10 MHz on vdd (<= 6 ps) | 1.80 ps | 2.62 ps | 1.22 ps | model | model |
| random jitter, 1 MHz-2 GHz (<= 4 ps) | 1.12 ps | 1.26 ps | 1.05 ps | model (noise.py) | estimate |
| lock time from reset, band search and trim, worst of 225/250/275 MHz (<= 2 us) | 1.73 us | 1.76 us | 1.92 us | model | model |
| DJ per % of reference duty (stretch) | 4.99 ps | 6.07 ps | 5.00 ps | model | model |
| area, devices and capacitors (stretch) | 101814 um2 | | | model | schematic netlist |
| logic bench: failures (0), cases (>= 10), cal_fail flagged (1), unknown outputs after reset (0) | 0, 63 (2 listed misses), 1, 0 | | | logic (three corners' parameter sets) | model |
| fmin, slowest band at vlo (<= 3.6 GHz) | 2.54 GHz | 1.98 GHz | 3.21 GHz | range | schematic |
| fmax, fastest band at vhi (>= 4.4 GHz) | 7.94 GHz | 5.92 GHz | 10.66 GHz | range | schematic |
| least band overlap (>= 10 %) | 40.0 % | 38.6 % | 37.9 % | range | schematic |
| the same with wire loads doubled: fmin, fmax, overlap | 2.36, 7.21 GHz, 40.7 % | 1.81, 5.26 GHz, 39.3 % | 3.03, 9.89 GHz, 38.4 % | range, wire_k 2 | schematic |
| band drift: a band kept at 0 C run at 105 C and the reverse, 225 and 275 MHz, least reach past 16 x fref (project row, >= 6 %) | 12.1 % | 7.1 % | 9.8 % | range | schematic |
| start latency less a's high phase (budget 1 ps) | +3.41 ps | +4.12 ps | +4.83 ps | range | schematic |
| arming latency (< T/4 = 57 ps at 4.4 GHz) | 29.9 ps | 45.0 ps | 21.1 ps | range | schematic |
| logic through the stock OpenROAD flow, timed at its slow and fast Liberty corners with a 5 % derate: worst setup slack (>= 0) | slow 0.455, fast 0.723 ns | | | flow | routed |
| the same, worst hold slack (>= 0) | slow 0.053, fast 0.017 ns | | | flow | routed |
| derate the flow's timer applied (>= 5 %); violations after routing (0) | 5.00 %; 0 | | | flow | routed |
| logic: cells placed (without fill, tap) | 1542 | | | flow | routed |

Margins with every wire load doubled, row by row: [doc/margins.md](doc/margins.md) (`make
wires2x`); each block at four crossings of the corners: [doc/crossings.md](doc/crossings.md)
(`make crossings`).

Plots (`make plots`, from CI run 7's folders): lock from reset on the model
[doc/lock_model_tt.png](doc/lock_model_tt.png), the loop on transistors (run 2, from run 1's end) with
its step [doc/lock_tt_run2.png](doc/lock_tt_run2.png), the bands' tuning curves
[doc/range_bands.png](doc/range_bands.png), phase noise by source (an estimate)
[doc/phase_noise.png](doc/phase_noise.png), the logic's routed layout
[doc/flow_layout.png](doc/flow_layout.png); the whole loop on transistors from +-30 ps at tt,
an earlier run, [doc/lock_tt.png](doc/lock_tt.png) (`make lock-whole`). What is not met or not
built is in `signoff/pending`, which CI prints; the per-block figures are in
[doc/datasheet.md](doc/datasheet.md), the review findings and their answers in
[doc/design_review.rst](doc/design_review.rst), and the failures met on the way in
[doc/failures.md](doc/failures.md).

## Set up and run

On a fresh machine of this kind (Debian with ngspice, xschem, Icarus Verilog, yosys, OpenROAD
with its flow scripts under `$FLOW_HOME`, KLayout, the ASAP7 kit under `$PDK_ROOT` and the
`signoff` command), from the project's root:

```
make lock      # main job: the sign-off's loop at tt (two-run path, about 60 min); names rows not met
make test      # the measurement scripts' tests, then the sign-off: signoff run signoff/clockmult.toml
```

`.ci/run` does the same from a clean clone: it installs Debian's `make` and `python3-venv` where
missing and the Python packages in a venv (`requirements.txt`), checks the EDA tools, the
kit and the flow scripts, builds the leaves, runs `make test`, and prints `signoff/pending`.
Outside CI: `make flow` (the logic through the kit's stock OpenROAD flow alone, doc/flow.md),
`make plots` (the datasheet's plots from a whole run's folders), `make
model-params` (the logic bench's three parameter sets), `make lock-whole` (the whole loop on
transistors at tt from the +-30 ps start, about 70 minutes; plots doc/lock_tt.png), `make spe-literal` (the literal trim
search on transistors, about 1.5 hours), `make logic`, `make range`, `make model`, `make
wires2x` (every bench a row reads with every wire load doubled, about 100 minutes on 8 cores;
writes [doc/margins.md](doc/margins.md)) and `make crossings` (each block's shortest bench at
four crossings of the corners; writes [doc/crossings.md](doc/crossings.md)).

## Sign-off

The project needs **`signoff`**, this machine's sign-off command (`signoff help`). It is the
project's sign-off: `make test` runs `signoff run signoff/clockmult.toml -j N` (N the cores, at most 6), whose last line is
the verdict. **Only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason; it is not a sign-off.

Release: `signoff run signoff/clockmult.toml --release` was run once, on a clean clone at
d4b9d25 (the commit of CI run 3, beside it on this machine). It printed `PASS lock 2 of 2`,
`PASS spec 29 of 29 items passed`, `PASS faults 4 of 4 items passed` and, as its last line,
`SIGNOFF PASS clockmult: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt,
goals` (92 min 43 s); its figures equal CI run 3's, value for value. No row stands unmet, so no
row needs an `out_of_reach` record. What `signoff/pending` still lists are the project's own
margins and costs (keys with no colon), which the sign-off does not judge.

Cost of the sign-off: CI run 10 (`.ci/run` on a clean clone of daf9d1a, alone on an 8-core
machine, empty HOME, at most six benches at once): `SIGNOFF PASS clockmult`, spec 38 of 38, faults
4 of 4; `make test` took 105.0 min of wall time and **423.7 CPU-minutes** (25293 s user, 126 s
system; the tests included), the whole of `.ci/run` about 105 minutes, **over** the 180
CPU-minutes aimed at. The longest bench at a corner: the loop 60.1 / 60.9 / 62.9 min at tt / ss /
ff (at tt: restart fit 4.5, its own cal-mode search 8.7, the model's block runs 5.0, run 1 3.8,
run 2 38.0 min), over the 30 aimed at; then spe_mm 49.7 (20 seeds), model 20.6-21.9, spe
13.1-14.7, range 10.8-11.2, flow 9.5; the fault reruns 9.2 min. On that machine each bench ran
1.7-2.1 times its CI run 9 time (69.5 min of wall time, 247.5 CPU-minutes at four at once), so
the benches' time-outs are above the budget (loop and spe_mm 120 min, model 45) and `make test`
runs at most six benches at once. The cost is an open item (signoff/pending, signoff_cost), not
yet cut; on 2 cores the sign-off would not end within two hours. CI run 7, on the cells before
the 20 nm redraw, took 154.1 CPU-minutes.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/NAME/NAME.sch` | xschem leaf cells: refgate, lsff, dstage, ocomb, lvlup, tspc, pfd, calmux, cp, vpsel, cmp, ldo; `cells/sym/` the device symbols |
| `spice/` | hand-written composites: ghalf, div16, edgecnt, clockmult (top); `spice/behav/` the stand-ins of the loop bench's run 1 (each half, its arming counter, the prescaler) |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file, top `cmu_ctrl` |
| `model/` | the real-number model of each block (SystemVerilog) and `noise.py`, the random-jitter estimate |
| `benches/` | ngspice decks and command benches (range, loop, model, spe, logic and the block benches), their measurement code and the model's testbenches |
| `signoff/` | `clockmult.toml` (benches, faults), `clockmult.limits.toml` (the locked limits, unchanged), `pending` |
| `tests/` | pytest tests of the measurement code; `cases/` the logic bench's parameter sets (generated, with their generator); `faults/` the planted test bugs |
| `doc/` | datasheet, block notes, the review table (`design_review.rst`), design failures (`failures.md`), plots |
