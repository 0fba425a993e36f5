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

RESULTS_TABLE

The sign-off table that CI prints, and the list of what is not met or not built yet
(`signoff/pending`), are the full account. The per-block figures are in
[docs/datasheet.md](docs/datasheet.md), the design-review answers in [docs/review.md](docs/review.md),
and the design failures met on the way in [docs/failures.md](docs/failures.md).

## Set up and run

On a fresh machine of this kind (Debian with ngspice, xschem, the ASAP7 kit under `$PDK_ROOT` and
the `signoff` command), from the project's root:

```
make lock      # main job: build the leaves, run the whole loop at tt, plot docs/lock_tt.png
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
| `docs/` | datasheet, review table, failure notes, plots |
| `doc/` | the second review of the plan (cases that held) |
