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
 ref -> refgate -- g_u -> ghalf_u: lsff + 4 dstage -- a_u --+
  frun --'     '-- g_l -> ghalf_l: lsff + 4 dstage -- a_l --+-> ocomb: NAND, level-up, buffer -> ckout
                                                            '-> div16 (tspc) -> pclk -> logic
 upper loop: calmux(gi_l) -> lvlup -> pfd_u.ref    calmux(a_u | gi_l in cal) -> lvlup -> pfd_u.fb, edgecnt_u
             pfd_u -> cp_u -> C_u 600 fF = vctrl_u -> ghalf_u;  cmp_u: vctrl_u against vmid
 lower loop: the same with the halves swapped
 logic (rtl/cmu_ctrl): sequencer, band search on pclk, trim search on cmp_u/cmp_l,
             lock and loss-of-lock on the window flags, reference watchdog, registers
```

## Results

Every figure names its run and its source: **schematic** (xschem leaves and hand-written
composites on the kit's transistors, with stated wire loads, in ngspice) or **model** (the
real-number model in Icarus, its parameters from block runs on schematic transistors at the
same corner; `model/noise.py` for RJ, an estimate). Nothing is laid out. Corners: tt 0.7 V
25 C; ss 0.665 V 105 C, R and C x1.2; ff 0.735 V 0 C, x0.8. The runs named "(loop run)" and the
others below are `signoff sim signoff/clockmult.toml BENCH --corner C` runs made on this
machine with the project as committed (the loop's tt and ff runs before the last detector flag
rework, which adds load on up and dn only); CI's `make test` repeats every one and its report
(build/signoff/clockmult/report.json) holds that run's figures.

| row (limit) | tt | ss | ff | run | source |
|---|---|---|---|---|---|
| lock: whole loop from its presets (planned +-30 ps; the tt run started at +94 / +35 ps, ff at +75 ps, the restart fit then lacking the cal muxes' loads), 16 edges a cycle, settled (1) | **1** | **1** | **1** | bench loop | schematic |
| DJ, pk-pk period over 10 locked cycles (<= 10 ps; stretch 7) | 2.83 ps | 2.34 ps | 2.64 ps | bench loop | schematic |
| spur at 250 / 500 MHz (<= -28 dBc; stretch -31) | -34.7 / -41.5 dBc | -31.6 / -49.1 dBc | -35.3 / -41.5 dBc | bench loop | schematic |
| power, the IP's own supply (<= 8 mW) | 0.217 mW | 0.170 mW | 0.288 mW | bench loop | schematic |
| model agreement on a +20 ps rising-edge step, 8 cycles (<= 20 %) | 7.4 % | 13.2 % | 8.0 % | bench loop's step record against the model (benches/model.py step_comparison) | schematic and model |
| e at the flip-flop pins, upper / lower, trims at code 16 | -1.69 / -1.89 ps | -0.21 / -0.85 ps | -1.80 / -1.92 ps | bench loop | schematic |
| loop gain K = 8 g T Icp / C in the locked band (plan 0.12-0.5) | 0.35 (band 4) | 0.18 (band 6) | 0.58 (band 3) | bench loop (restart fit, pump current) | schematic |
| static phase error after trim (<= 5 ps) | 1.35 ps | 1.82 ps | 1.66 ps | bench spe (CI run) | schematic |
| offset before trim (stretch, no limit); code found | -3.91 ps; 21 | -2.48 ps; 20 | -3.82 ps; 21 | bench spe (CI run) | schematic |
| static phase error after trim, worst of 20 seeds (<= 5 ps) | **7.56 ps, not met** | | | bench spe_mm (CI run) | schematic |
| offset sigma before trim, 20 seeds (stretch) | 4.42 ps | | | bench spe_mm (CI run) | schematic |
| supply jitter, 20 mV pk-pk at 10 MHz on vdd (<= 6 ps) | 0.95 ps | 1.56 ps | 0.42 ps | bench model | model |
| random jitter, 1 MHz-2 GHz (<= 4 ps) | 1.17 ps | 1.42 ps | 1.05 ps | bench model (noise.py) | estimate |
| lock time from reset, band search and trim, worst of 225/250/275 MHz (<= 2 us) | 1.75 us | 1.76 us | 1.72 us | bench model | model |
| DJ per % of reference duty (stretch) | 8.55 ps | 6.51 ps | 8.94 ps | bench model | model |
| area, devices and capacitors (stretch) | 101469 um2 | | | bench model | schematic netlist |
| logic bench: failures (0), cases (>= 10), cal_fail flagged (1), unknown outputs after reset (0) | 0, 51, 1, 0 | | | bench logic (three corners' parameter sets) | model |
| fmin, slowest band at vlo (<= 3.6 GHz) | 2.05 GHz | 1.77 GHz | 2.24 GHz | bench range | schematic |
| fmax, fastest band at vhi (>= 4.4 GHz) | 7.68 GHz | 5.55 GHz | 10.53 GHz | bench range | schematic |
| least band overlap (>= 10 %) | 28.5 % | 40.6 % | **6.5 %, not met** | bench range | schematic |
| the same with wire loads doubled: fmin, fmax, overlap | 1.87, 6.01 GHz, 40.7 % | 1.56, **4.16 GHz, not met**, 52.6 % | 2.11, 8.67 GHz, 19.0 % | bench range, wire_k 2 | schematic |
| start latency less a's high phase (budget 1 ps) | +0.19 ps | +0.24 ps | +0.13 ps | bench range | schematic |
| arming latency (< T/4 = 57 ps) | 24.2 ps | 36.7 ps | 17.0 ps | bench range | schematic |
| prescaler at 1.2 x the fastest band's top | counts 9.2 GHz | counts 6.7 GHz | counts 12.6 GHz | bench range | schematic |

At ss the loop ran from the corrected presets (start +27.9 / -28.6 ps; bench loop at ss, 36
reference cycles, 3322 s at load 8): 16 edges in every cycle, settled with one ratio a cycle
(0.79-0.81), e within 1.3 ps over the measured cycles. Its model agreement comes from the same
run's step record against the model's step response made afterwards with the bench's own code
(the run's own call hit a deck error fixed since, doc/failures.md). The earlier ss run, from
presets that missed the top level by 4.7 % (start +121 / +69 ps), read locked = 0: it was
still settling 0.7 ps a cycle in its measured cycles.

The lock transient at tt is [doc/lock_tt.png](doc/lock_tt.png) (`benches/plot_lock.py`), the
bands' spans [doc/range_bands.png](doc/range_bands.png) (`benches/plot_range.py`), RJ by source
[doc/phase_noise.png](doc/phase_noise.png) (`benches/noise_plot.py`). What is not met or not
built is in `signoff/pending`, which CI prints; the per-block figures are in
[doc/datasheet.md](doc/datasheet.md), the review findings and their answers in
[doc/design_review.rst](doc/design_review.rst), and the failures met on the way in
[doc/failures.md](doc/failures.md).

## Set up and run

On a fresh machine of this kind (Debian with ngspice, xschem, Icarus Verilog, yosys, the ASAP7
kit under `$PDK_ROOT` and the `signoff` command), from the project's root:

```
make lock      # main job: the whole loop on transistors at tt; plots doc/lock_tt.png, names rows not met
make test      # the measurement scripts' tests, then the sign-off: signoff run signoff/clockmult.toml
```

`.ci/run` does the same from a clean clone: it installs Debian's `make` and `python3-venv` where
missing and the Python packages in a venv (`requirements.txt`), checks the EDA tools and the
kit, builds the leaves, runs `make test`, and prints `signoff/pending`. Outside CI: `make
model-params` (the logic bench's three parameter sets), `make spe-literal` (the literal trim
search on transistors, about 1.5 hours), `make logic`, `make range`, `make model`.

## Sign-off

The project needs **`signoff`**, this machine's sign-off command (`signoff help`). It is the
project's sign-off: `make test` runs `signoff run signoff/clockmult.toml`, whose last line is
the verdict. **Only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason; it is not a sign-off.

Cost of the sign-off. The sum of the sign-off benches' wall times, fault reruns included, is
about 320 core-minutes on this machine at load 8 (8 cores): the whole loop 76 / 88 / 69 min
at tt / ss / ff (block runs, 25-36 reference cycles on transistors, the model's step run), range
16 min (six runs), model 18 min and the regulator fault's rerun of it 18 min, spe 10 min,
spe_mm 24 min, logic and its fault 6 min. That is over the 150 core-minutes aimed at (a 2-core
machine would need well over two hours); it stands in `signoff/pending` (ci_cost) with what was
tried. The last CI run on record took 5260 s of wall time on this machine.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/NAME/NAME.sch` | xschem leaf cells: refgate, lsff, dstage, ocomb, lvlup, tspc, pfd, calmux, cp, vpsel, cmp, ldo; `cells/sym/` the device symbols |
| `spice/` | hand-written composites: ghalf, div16, edgecnt, clockmult (top); `spice/behav/` behavioural stand-ins of each block |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file, top `cmu_ctrl` |
| `model/` | the real-number model of each block (SystemVerilog) and `noise.py`, the random-jitter estimate |
| `benches/` | ngspice decks and command benches (range, loop, model, spe, logic and the block benches), their measurement code and the model's testbenches |
| `signoff/` | `clockmult.toml` (benches, faults), `clockmult.limits.toml` (the locked limits, unchanged), `pending` |
| `tests/` | pytest tests of the measurement code; `cases/` the logic bench's parameter sets (generated, with their generator); `faults/` the planted test bugs |
| `doc/` | datasheet, block notes, the review table (`design_review.rst`), design failures (`failures.md`), plots |
