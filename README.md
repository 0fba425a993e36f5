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
25 C; ss 0.665 V 105 C, R and C x1.2; ff 0.735 V 0 C, x0.8. Rows marked "(CI run)" come from
the sign-off run of `bash .ci/run` on a clean clone at commit 8307705 on this machine; the
others are `signoff sim signoff/clockmult.toml BENCH --corner C` runs of the same benches at the
same code (model, logic, range), for which that CI run printed the same figures.

| row (limit) | tt | ss | ff | run | source |
|---|---|---|---|---|---|
| lock: whole loop on transistors from +-30 ps presets, 16 edges a cycle, settled (1) | **1** | **1** | **1** | bench loop (CI run) | schematic |
| DJ, pk-pk period over 10 locked cycles (<= 10 ps; stretch 7) | 4.83 ps | 3.84 ps | 4.52 ps | bench loop (CI run) | schematic |
| spur at 250 / 500 MHz (<= -28 dBc; stretch -31) | -34.8 / -36.0 dBc | -31.7 / -40.1 dBc | -35.4 / -36.5 dBc | bench loop (CI run) | schematic |
| power, the IP's own supply (<= 8 mW) | 0.218 mW | 0.171 mW | 0.289 mW | bench loop (CI run) | schematic |
| model agreement on a +20 ps rising-edge step, 8 cycles (<= 20 %) | 7.7 % | 13.1 % | 5.8 % | bench loop (CI run) | schematic and model |
| e at the flip-flop pins, upper / lower, trims at code 16 | -3.54 / -3.64 ps | -1.80 / -2.36 ps | -3.40 / -3.46 ps | bench loop (CI run) | schematic |
| loop gain K = 8 g T Icp / C in the locked band (plan 0.12-0.5) | 0.33 (band 4) | 0.18 (band 6) | 0.56 (band 3) | bench loop (CI run; restart fit, pump current) | schematic |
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

"CI run" is the sign-off run of `bash .ci/run` on a clean clone of this project on this machine
(8 cores) at the commit that moved the detector's figures; the loop started there from presets
that hold the cal muxes' loads (+-28 to +-30 ps). Earlier runs of the same session, before the
detector's flag rework, read lower e (-1.7 to -1.9 ps at tt and ff, -0.2 / -0.9 ps at ss) and
DJ 2.3-2.8 ps: the flag flops load up and dn and moved the detector's zero about 1.8 ps.

The lock transient at tt is [doc/lock_tt.png](doc/lock_tt.png) (`benches/plot_lock.py`), the
bands' tuning curves [doc/range_bands.png](doc/range_bands.png) (`benches/plot_range.py`), RJ by source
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
search on transistors, about 1.5 hours), `make logic`, `make range`, `make model`, `make
wires2x` (every bench a row reads with every wire load doubled, about 100 minutes on 8 cores;
writes [doc/margins.md](doc/margins.md)) and `make crossings` (each block's shortest bench at
four crossings of the corners; writes [doc/crossings.md](doc/crossings.md)).

## Sign-off

The project needs **`signoff`**, this machine's sign-off command (`signoff help`). It is the
project's sign-off: `make test` runs `signoff run signoff/clockmult.toml`, whose last line is
the verdict. **Only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason; it is not a sign-off.

Cost of the sign-off (the CI run above): 97 min 41 s of wall time on this machine (8 cores);
the sum of the benches' wall times, fault reruns included, 325 core-minutes: the whole loop
68.8 / 82.6 / 63.9 min at tt / ss / ff (block runs, 25-36 reference cycles on transistors, the
model's step run), range 37.5 min (six runs), model 19.4 min and the regulator fault's rerun of
it 18.1 min, spe 11.0 min, spe_mm 18.8 min, logic 2.2 min and its fault 3.2 min. That is over
the 150 core-minutes aimed at (a 2-core machine would need well over two hours); it stands in
`signoff/pending` (ci_cost) with what was tried.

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
