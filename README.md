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
25 C; ss 0.665 V 105 C, R and C x1.2; ff 0.735 V 0 C, x0.8. The paragraph below describes CI
run 7: the sign-off run of `bash .ci/run` on a clean clone at commit 1732acb on this machine (8
cores, empty HOME, alone), which ended `SIGNOFF PASS clockmult` with 33 of 33 rows and 4 of 4
faults passed. The pumps' current comes from a switched-capacitor reference (Icp = 8 C_ref
vdd/2 fref, scref), so K holds 0.29-0.50 over corners and 225-275 MHz; the loop capacitor is
450 fF x kc.

**The table below is CI run 8's**: `bash .ci/run` on a clean clone of 3fb0941 (empty HOME, 8 cores),
on the cells redrawn at 20 nm with junctions (schematic unless a row says model or routed). It
ended `SIGNOFF OPEN clockmult`: 26 of 33 spec items and 4 of 4 faults passed, every miss on a
`signoff/pending` row with its cause; `make test` took 157.6 CPU-minutes (9452 s user, 63 s
system) and 48.5 min of wall time, the longest bench at a corner the loop at ff (20.6 min).

The loop takes the specification's two-run path. Run 1, in ngspice: every block on transistors
except each half, its arming counter and the prescaler, which are stand-ins fitted at the corner
to restarted halves on transistors and emit only the edges that the detector and counters use,
so the time step floats; from +-30 ps for the cycles that K needs, then 3 runs judged by the lock
rule. Run 2, transistors alone, from run 1's last vctrl: three settling cycles (the last two
judged), five measured, one unstepped, then four after a +20 ps step of the rising reference
edges, all at 1.25 ps steps. locked = run 1's lock rule, the lock rule over run 2's cycles
before the step, and each half's correction of the step (first response 0.5-1.5 steps with its
sign, every cycle toward zero, half gone by the fourth).

| row (limit) | tt | ss | ff | bench | source |
|---|---|---|---|---|---|
| lock: run 1's lock rule, run 2's cycles before the step, both halves' step corrections (1) | **1** | **1** | **0** | loop (two-run path) | schematic (run 1 with fitted stand-ins for the halves, counters and prescaler; run 2 all transistors) |
| DJ, pk-pk period over 5 locked cycles, trims at code 16 (<= 10 ps; stretch 7) | 16.80 ps | 15.91 ps | 15.59 ps | loop run 2 | schematic |
| spur at 250 / 500 MHz (<= -28 dBc; stretch -31) | -34.4 / -24.7 dBc | -31.9 / -24.7 dBc | -34.9 / -26.3 dBc | loop run 2 | schematic |
| power, the IP's own supply (<= 8 mW) | 0.354 mW | 0.326 mW | 0.414 mW | loop run 2 | schematic |
| model agreement on a +20 ps rising-edge step, 4 cycles (<= 20 %) | 5.6 % | 4.3 % | 6.9 % | loop run 2 | schematic and model |
| decay ratio: the model's loop gain per cycle over the transistors', worst half (project row, 0.8-1.25) | 0.918 | 1.087 | 0.855 | loop run 2 | schematic and model |
| loop gain per cycle from the step response, upper / lower | 0.53 / 0.46 | 0.40 / 0.34 | 0.54 / 0.48 | loop run 2 | schematic |
| e at the flip-flop pins, upper / lower, trims at code 16 | -10.95 / -11.03 ps | -9.74 / -9.87 ps | -7.97 / -7.84 ps | loop run 2 | schematic |
| K = 8 g T Icp / C in the lock band, least / greatest over 225, 250, 275 MHz (project rows, >= 0.28 / <= 0.52) | 0.415 / 0.452 | 0.293 / 0.322 | 0.469 / 0.497 | range | schematic |
| static phase error after trim (<= 5 ps) | not measured | not measured | not measured | spe | schematic |
| offset before trim (stretch, no limit) | not measured | not measured | not measured | spe | schematic |
| static phase error after trim, worst of 20 seeds (<= 5 ps) | not measured | | | spe_mm | schematic |
| offset sigma before trim, 20 seeds (stretch) | not measured | | | spe_mm | schematic |
| supply jitter, 20 mV pk-pk at 10 MHz on vdd (<= 6 ps) | 1.81 ps | 2.70 ps | 1.19 ps | model | model |
| random jitter, 1 MHz-2 GHz (<= 4 ps) | not measured | not measured | not measured | model (noise.py) | estimate |
| lock time from reset, band search and trim, worst of 225/250/275 MHz (<= 2 us) | 1.74 us | 1.80 us | 1.92 us | model | model |
| DJ per % of reference duty (stretch) | 5.01 ps | 8.00 ps | 5.00 ps | model | model |
| area, devices and capacitors (stretch) | 101815 um2 | | | model | schematic netlist |
| logic bench: failures (0), cases (>= 10), cal_fail flagged (1), unknown outputs after reset (0) | 5, 51, 1, 0 | | | logic (three corners' parameter sets) | model |
| fmin, slowest band at vlo (<= 3.6 GHz) | 2.48 GHz | 1.94 GHz | 3.13 GHz | range | schematic |
| fmax, fastest band at vhi (>= 4.4 GHz) | 7.76 GHz | 5.79 GHz | 10.42 GHz | range | schematic |
| least band overlap (>= 10 %) | 39.7 % | 38.2 % | 37.4 % | range | schematic |
| the same with wire loads doubled: fmin, fmax, overlap | 2.31, 7.07 GHz, 40.5 % | 1.78, 5.17 GHz, 39.0 % | 2.97, 9.70 GHz, 38.0 % | range, wire_k 2 | schematic |
| band drift: a band kept at 0 C run at 105 C and the reverse, 225 and 275 MHz, least reach past 16 x fref (project row, >= 6 %) | 14.2 % | 9.1 % | 12.2 % | range | schematic |
| start latency less a's high phase (budget 1 ps) | +3.42 ps | +4.08 ps | +4.67 ps | range | schematic |
| arming latency (< T/4 = 57 ps at 4.4 GHz) | 30.0 ps | 45.0 ps | 21.1 ps | range | schematic |
| prescaler: counts at 1.2 x the fastest band's top; highest counted | 9.3; 22.6 GHz | 6.9; 15.0 GHz | 12.5; >= 31.3 GHz | range | schematic |
| logic through the stock OpenROAD flow, timed at its slow and fast Liberty corners with a 5 % derate: worst setup slack (>= 0) | slow 0.460, fast 0.721 ns | | | flow | routed |
| the same, worst hold slack (>= 0) | slow 0.055, fast 0.016 ns | | | flow | routed |
| derate the flow's timer applied (>= 5 %); violations after routing (0) | 5.00 %; 0 | | | flow | routed |
| logic: cells placed (without fill, tap); standard-cell area; die | 1550; 192.6 um2; 25.2 x 25.2 um | | | flow | routed |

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
project's sign-off: `make test` runs `signoff run signoff/clockmult.toml -j 4`, whose last line is
the verdict. **Only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason; it is not a sign-off.

Release: `signoff run signoff/clockmult.toml --release` was run once, on a clean clone at
d4b9d25 (the commit of CI run 3, beside it on this machine). It printed `PASS lock 2 of 2`,
`PASS spec 29 of 29 items passed`, `PASS faults 4 of 4 items passed` and, as its last line,
`SIGNOFF PASS clockmult: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt,
goals` (92 min 43 s); its figures equal CI run 3's, value for value. No row stands unmet, so no
row needs an `out_of_reach` record. What `signoff/pending` still lists are the project's own
margins and costs (keys with no colon), which the sign-off does not judge.

Cost of the sign-off: CI run 7 (1732acb, alone on this 8-core machine, empty HOME, at most
four benches at once): `make test` took 42.5 min of wall time and **154.1 CPU-minutes** (9186 s
user, 60 s system; the tests' 20 s included), within the 180 aimed at. The longest bench at a
corner: the loop 23.3 / 18.5 / 20.4 min at tt / ss / ff (run 1 1.6-3.9 min, run 2 12.6-13.2 min
for 14 reference cycles at 1.25 ps steps, the rest the restart fit, the band choice and the
model's block runs), spe_mm 23.0 (20 seeds, each with the reference settled on its own), within
30; then range 7.6 / 6.5 / 5.9 (1.8 each at wire_k 2), flow 5.1, model 4.1-4.3, spe 2.4-2.6,
supply 2.3, logic 0.9; the fault reruns 5.9 (flow), 4.7 (band bit), 2.2 (regulator on bench
supply) and 1.4 (logic) min. On 2 cores that is about 77 minutes of CPU a core, within the
120-minute limit (times from the run folders' files). CI run 5, with eight benches at once and
the resistor-referenced pump, took 210.7 CPU-minutes.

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
