# clockmult: a 16x forwarded-clock multiplier on ASAP7

A clock multiplier IP for the transmit side of a die-to-die link. It makes 3.6-4.4 GHz (16x)
from a 225-275 MHz reference, on ASAP7 LVT FinFETs at 0.7 V (+-5 %), 0-105 C. The technique is
the edge-realigned gated oscillator. Two level-sensitive NAND/AND flip-flops each carry a
current-starved, capacitor-loaded delay line. One runs while the reference is high, the other
while it is low, and every reference edge restarts the oscillator, so period error never builds
up past half a reference cycle. Each half has its own loop (phase detector, charge pump, one
capacitor) that lands its 8th rising edge on the other half's start.

```
        vdd -> ldo -> vreg 0.55 V (oscillator domain);  vmid/vlo/vhi -> pump presets, comparator
 ref -> refgate -- g_u -> ghalf_u: lsff + 4 dstage -- a_u --+
  frun --'     '-- g_l -> ghalf_l: lsff + 4 dstage -- a_l --+-> ocomb: NAND, level-up, buffer -> ckout
                                                            '-> div16 (tspc) -> pclk -> logic
 upper loop: lvlup(gi_l) -> pfd_u.ref   lvlup(a_u) -> pfd_u.fb and edgecnt_u (Johnson arming)
             pfd_u -> cp_u -> C_u 600 fF = vctrl_u -> ghalf_u; cmp_u reads vctrl_u against vmid
 lower loop: the same with the halves swapped
```

## Results

Every figure below comes from **schematic transistors** (xschem leaf netlists with stated wire
loads; nothing is laid out on ASAP7). Each one names the run that made it. No figure here comes
from the model, which is not built yet.

| figure | limit | result | corner | run | source |
|---|---|---|---|---|---|
| locked (whole loop from +27 / -32 ps, 10 cycles to settle, 10 measured) | 1 | **1** at tt and ff; not at ss (141 edges in 10 cycles) | tt / ff / ss | bench loop | schematic |
| DJ, pk-pk period spread over 10 locked cycles | <= 10 ps | 4.13 / 5.09 ps | tt / ff | bench loop | schematic |
| spur at 250 MHz / 500 MHz | <= -28 dBc | -34.6 / -41.5 dBc (tt); -35.3 / -35.0 dBc (ff) | tt / ff | bench loop | schematic |
| power, the IP's supply (clock driver and reference buffer on their own) | <= 8 mW | 0.229 / 0.298 mW | tt / ff | bench loop | schematic |
| mean e at the flip-flop pins, upper / lower half (trims at code 16, untrimmed) | trim target 1.5 ps | -2.50 / -2.80 ps (tt); -4.78 / -4.81 ps (ff) | tt / ff | bench loop | schematic |
| output rising edges per reference cycle | 16 | 16 in every measured cycle | tt / ff | bench loop | schematic |
| wall time of the whole loop run (plus a 2-cycle preset run of 113-150 s) | 30 min a corner | 949-1072 s / 998-1116 s (two sign-off runs, 8 cores shared) | tt / ff | bench loop | ngspice, one thread |
| fmin (slowest band, vctrl at vlo) | <= 3.6 GHz | 2.11 / 1.93 / 2.27 GHz | tt / ss / ff | bench range | schematic |
| fmax (fastest band, vctrl at vhi) | >= 4.4 GHz | 8.43 / 6.57 / 11.21 GHz | tt / ss / ff | bench range | schematic |
| least band overlap | >= 10 % | 28.2 / 35.0 / **7.9** % | tt / ss / ff | bench range | schematic |
| the same with every wire load doubled: fmin, fmax, overlap | as above | tt 1.96, 6.85 GHz, 40.2 %; ss 1.75, 5.14 GHz, 47.6 %; ff 2.16, 9.52 GHz, 20.4 % | tt / ss / ff, wire_k 2 | bench range | schematic |
| g = d ln T / d vctrl, K = 8 g T Icp / C in the loop's band | g 1.5 /V +-30 %, K 0.12-0.5 | 2.07 /V, 0.34 (band 4, tt); 2.22 /V, 0.46 (band 3, ff); 1.66 /V, 0.23 (band 5, ss) | tt / ff / ss | bench loop (band fit) | schematic |
| start latency L - T/2 | <= 1 ps | -1.03 / -1.09 / -1.17 ps | tt / ss / ff | bench range | schematic |
| arming latency (a's 7th rise to arm) | < T/4 = 57 ps | 24.1 / 36.6 / 16.9 ps | tt / ss / ff | bench range | schematic |
| prescaler at 1.2 x the fastest band's top | counts | yes / yes / **no** (13.5 GHz) | tt / ss / ff | bench range | schematic |
| static phase error after trim; RJ; supply jitter; lock time; model agreement | spec | not built | | | |

All figures above are from the sign-off run of CI (`signoff run signoff/clockmult.toml`, bench
loop and bench range at each corner) on schematic transistors. The lock transient at tt is in
[doc/lock_tt.png](doc/lock_tt.png) and the bands' spans in [doc/range_bands.png](doc/range_bands.png)
(both made by `benches/plot_lock.py` and `benches/plot_range.py` from those runs). The loop runs
as one whole run on transistors, since it takes under 30 minutes a corner (about 18 minutes
at tt on one thread). The two-run path is written as bench `loop_two_run` for a corner that
needs it; its settling run was tried at tt, but it has not been run whole.

The rows not met, and every part not built yet (the logic, the model, the flow, the spe
benches, the four faults), are listed with their reasons in `signoff/pending`, which CI prints.

The sign-off table that CI prints, and the list of what is not met or not built yet
(`signoff/pending`), are the full account. The per-block figures are in
[doc/datasheet.md](doc/datasheet.md), the design-review answers in
[doc/design_review.rst](doc/design_review.rst), and the design failures met on the way in
[doc/failures.md](doc/failures.md).

## Set up and run

On a fresh machine of this kind (Debian with ngspice, xschem, the ASAP7 kit under `$PDK_ROOT` and
the `signoff` command), from the project's root:

```
make lock      # main job: build the leaves, run the whole loop at tt, plot doc/lock_tt.png
make test      # the measurement scripts' tests, then `signoff run signoff/clockmult.toml`
```

`.ci/run` does the same from a clean clone: it installs the Python packages in a venv
(`requirements.txt`) and Debian's `make` and `python3-venv` where they are missing, builds the
leaves, runs `make test`, and prints `signoff/pending`.

## Sign-off

The project needs **`signoff`**, this machine's sign-off command (`signoff help`). It is the
project's sign-off: `make test` runs `signoff run signoff/clockmult.toml`, whose last line is
the verdict. **Only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason; it is not a sign-off.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/NAME/NAME.sch` | xschem leaf cells: refgate, lsff, dstage, ocomb, lvlup, tspc, pfd, cp, cmp, ldo; `cells/sym/` the device symbols |
| `spice/` | hand-written composites: ghalf, div16, edgecnt, clockmult (top); `spice/behav/` behavioural stand-ins of each block |
| `benches/` | ngspice decks and command benches (range, loop, loop_cost, block benches) and their measurement code (`measure.py`, `freerun.py`, `simrun.py`) |
| `signoff/` | `clockmult.toml` (benches), `clockmult.limits.toml` (the locked limits, unchanged), `pending` |
| `tests/` | pytest tests of the measurement code; `cases/` inputs the project writes |
| `doc/` | datasheet, review table with the second review's notes (`design_review.rst`), failure notes, plots |
