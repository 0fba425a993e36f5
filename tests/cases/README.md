# Input cases of tests/test_measure.py

Written by hand, in the layout of ngspice's `wrdata` ("% .8e " columns: time and value for
each vector; a first line of names where `wr_vecnames` is set):

| file | what it holds | expected |
|---|---|---|
| wrdata_two.txt | v(a) rising, v(b) falling, 4 rows | read; read with 3 names: column-count error at line 1 |
| wrdata_header.txt | the same under a name header | read, names checked |
| wrdata_header_swapped.txt | header naming v(b) before v(a) | header error at line 1 |
| wrdata_single.txt | one time column (wr_singlescale) under a header, 3 vectors | read |
| wrdata_empty.txt | nothing | no data rows |
| wrdata_header_only.txt | a header and no rows | no data rows |
| wrdata_short_row.txt | line 2 lacks a column | column-count error at line 2 |
| wrdata_text.txt | a letter O for a zero on line 2 | not a number at line 2 |
| wrdata_nan.txt | nan on line 2 | not a finite number at line 2 |
| wrdata_time.txt | line 3 repeats line 2's time | time does not increase at line 3 |

Written by `gen_loop_locked.py` (its docstring gives the known answers):

| loop_locked.txt | an ideal locked run, 4 reference cycles, e_u +3 ps, e_l -2 ps | DJ 5 ps, 0.84 mW |

## The logic bench's parameter sets

`model_tt.svh`, `model_ss.svh`, `model_ff.svh`: the model's parameters at each corner, written
by `gen_model_params.py` from bench model's runs (block runs on schematic transistors). Each
header holds `// sources sha256` over the sources they came from and a `// source DIGEST PATH`
line for each: the cells (`cells/*/*.sch`, `cells/*/*.sym`), the composites (`spice/*.spice`),
the corners (`signoff/clockmult.limits.toml`) and the scripts that make `model_params.svh`
(`benches/model.py`, `blockruns.py`, `freerun.py`, `simrun.py`, `measure.py`, `modelparams.py`,
`spe.py` and `mismatch.py`, whose path deck the trim search runs, and the generator). The list is `SOURCE_GLOBS` and `SOURCE_FILES` in `gen_model_params.py`.
The hash is the sha256 of `path NUL sha256(contents) NL` over those repository-relative paths
in sorted order, so every clone gives the same one; the netlists in `build/netlist` are not
hashed, since each holds its clone's path. `signoff/clockmult.toml` is not hashed either: it
changes with every bench, though its `[spice]` options reach the block runs.

`tests/test_params_fresh.py` recomputes the hash and fails, naming the set and the changed,
added or removed inputs, when a committed set is stale (`make params-fresh`, or `make pytest`).

Regenerate after any change to those inputs:

    make model-params

which stamps the inputs' digests (`build/model-params.stamp`), runs bench model at tt, ss and
ff (`signoff sim ... model --corner tt,ss,ff -j 1 --out build/signoff/model3`, about 20
minutes a corner on one core), then copies each corner's `model_params.svh` here under the
hash, refusing if a source the runs read changed after the stamp or a corner did not run to
its end. The corners may also run as three single-thread runs at once, each into its own
`--out` folder; give the generator a folder holding the three corner folders:

    build/venv/bin/python tests/cases/gen_model_params.py --stamp build/model-params.stamp
    signoff sim signoff/clockmult.toml model --corner tt -j 1 --out build/signoff/mp_tt   # and ss, ff
    mkdir -p build/mp && ln -sfn ../signoff/mp_tt/spec/model/tt build/mp/tt   # and ss, ff
    build/venv/bin/python tests/cases/gen_model_params.py --before build/model-params.stamp build/mp

Then run the logic bench on the new sets (`make logic`) and commit the three files.
