# clockmult
SHELL := bash
CELLS := refgate lsff dstage ocomb lvlup tspc pfd cp cmp ldo vpsel calmux scref
NETDIR := build/netlist
XSCHEM_HOME := $(CURDIR)/build/xschem-home
# The Python packages the project imports (requirements.txt) live in a venv of the build; its
# bin comes first on PATH, so the benches that signoff starts (python3 benches/...) find them.
VENV := $(CURDIR)/build/venv
PY := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all netlists lock lock-whole range model model-params params-fresh test pytest clean rtl-lint logic flow plots
all: netlists

netlists: $(CELLS:%=$(NETDIR)/%.spice) $(NETDIR)/composites.ok

# the hand-written composites' devices, by the leaves' rule
$(NETDIR)/composites.ok: $(wildcard spice/*.spice) benches/netcheck.py
	@mkdir -p $(NETDIR)
	for f in $(wildcard spice/*.spice); do python3 benches/netcheck.py --composite $$f || exit 1; done
	touch $@

# One netlist per leaf; HOME points at a private folder so xschem runs with an empty HOME.
.SECONDEXPANSION:
$(NETDIR)/%.spice: cells/$$*/$$*.sch cells/sym/nlvt.sym cells/sym/plvt.sym benches/netcheck.py
	@mkdir -p $(NETDIR) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o $(CURDIR)/$(NETDIR) $<
	python3 benches/netcheck.py $@

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $(PY)

# the sign-off's loop at tt (the two-run path): prints its rows and names those not met;
# exits non-zero when a row is not met or the run fails
lock: netlists $(PY)
	@set -o pipefail; rc=0; mkdir -p build; \
	signoff sim signoff/clockmult.toml loop --corner tt 2>&1 | tee build/lock.log || rc=$$?; \
	echo "---- rows at tt"; \
	grep '^row ' build/lock.log || { echo "lock: the run printed no rows"; rc=1; }; \
	if grep '^row ' build/lock.log | grep -qv ', met '; then \
	  echo "---- not met"; grep '^row ' build/lock.log | grep -v ', met '; rc=1; fi; \
	exit $$rc

# the whole loop on transistors at tt from the +-30 ps start, about 70 minutes, and its plot
LOOPRUN := build/signoff/clockmult.sim.loop_whole/spec
lock-whole: netlists $(PY)
	signoff sim signoff/clockmult.toml loop_whole --corner tt
	$(PY) benches/plot_lock.py $(LOOPRUN)/loop_whole/tt doc/lock_tt.png

# the datasheet's plots, from a whole sign-off run's folders (RUN): tuning curves, phase noise
# by source, bench loop's run 2 at tt, the model's lock from reset, the logic's routed layout
RUN ?= build/signoff/clockmult/spec
plots: $(PY)
	$(PY) benches/plot_range.py doc/range_bands.png $(foreach c,tt ss ff,$(RUN)/range/$(c)) \
	  $(foreach c,tt ss ff,$(RUN)/range/$(c)_wire_k_2)
	$(PY) benches/noise_plot.py doc/phase_noise.png $(foreach c,tt ss ff,$(c)=$(RUN)/model/$(c))
	$(PY) benches/plot_lock.py --run2 $(RUN)/loop/tt doc/lock_tt_run2.png
	$(PY) benches/plot_model_lock.py --out doc/lock_model_tt.png
	$(PY) benches/plot_layout.py --gds $(RUN)/flow/tt/orfs/results/asap7/clockmult_logic/base/6_final.gds \
	  --out doc/flow_layout.png

range: netlists $(PY)
	signoff sim signoff/clockmult.toml range --corner tt

model: netlists $(PY)
	signoff sim signoff/clockmult.toml model --corner tt

# signoff sim exits 1 while rows stay unmet (rj, lock_time); the script checks that each
# corner's bench ran to its end, and that no source the runs read changed after the stamp
model-params: netlists $(PY)
	$(PY) tests/cases/gen_model_params.py --stamp build/model-params.stamp
	-signoff sim signoff/clockmult.toml model --corner tt,ss,ff -j 3 --out build/signoff/model3
	$(PY) tests/cases/gen_model_params.py --before build/model-params.stamp build/signoff/model3/spec/model

# the committed sets against the sources' hash (also in make pytest)
params-fresh: $(PY)
	$(PY) -m pytest -q tests/test_params_fresh.py

pytest: $(PY)
	$(PY) -m pytest -q tests

# at most six benches at once: under eight at once the shared cache cost bench range 2.8
# times its CPU time alone (9.5 against 3.4 min at tt), so CPU time grows with the cores used;
# four at once kept CPU time least, but where bench range ran 1.7-1.9 times CI run 9's time
# (11.3-13.0 min a corner) four at once would take about two hours (estimated, not run whole)
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))
test: netlists pytest
	signoff run signoff/clockmult.toml -j $(JOBS)

# the logic: no initial block or delay in rtl/, yosys synthesis with every flop reset and no
# latch, then the self-checking Icarus bench around the model
RTL := $(wildcard rtl/*.sv)
NORESET := t:\$$_DFF_P_ t:\$$_DFF_N_ t:\$$_DFFE_PP_ t:\$$_DFFE_PN_ t:\$$_DFFE_NP_ t:\$$_DFFE_NN_ t:\$$_SDFF* t:\$$_DLATCH*

rtl-lint:
	@mkdir -p build/logic
	@! grep -nE '^\s*initial\b|#\s*[0-9.]|#\s*\(\s*[0-9.]' $(RTL)
	iverilog -g2012 -Wall -o /dev/null $(RTL)
	yosys -q -p "read_slang $(RTL) --top cmu_ctrl; synth -top cmu_ctrl; check -assert; select -assert-none $(NORESET); tee -q -o build/logic/synth_stat.txt stat"
	@grep -E '^ +[0-9]+ +cells' build/logic/synth_stat.txt

logic: rtl-lint
	python3 benches/logic.py

# the logic through the kit's stock OpenROAD flow, alone (bench flow runs the same script)
flow: $(PY)
	signoff sim signoff/clockmult.toml flow

clean:
	rm -rf build

# The trim search as the logic runs it (32 pumped cycles a bit) on transistors at tt, against
# bench spe's short search: about an hour and a half on one core, outside CI (doc/spe.md).
.PHONY: spe-literal
spe-literal: netlists
	signoff sim signoff/clockmult.toml spe --corner tt --at literal=1
	cat build/signoff/clockmult.sim.spe/spec/spe/tt_literal_1.0/command.log

# ---- margin sweeps, outside CI (doc/margins.md, doc/crossings.md)
# Every bench that a row reads, at wire_k 2, at the corners its rows hold; the whole loops go
# first. W2X_JOBS runs at once (one ngspice thread each); W1 is the wire_k 1 run compared.
# About 290 core-minutes by the CI run's bench times (the loops 64-83 minutes each): about two
# hours of wall time at 3 jobs on an idle machine.
W2X := build/wires2x
W2X_JOBS ?= 3
W1 ?= build/signoff/clockmult/spec/values.csv
W2X_RUNS := loop.tt loop.ss loop.ff range.tt range.ss range.ff spe.tt spe.ss spe.ff \
	spe_mm.tt model.tt model.ss model.ff logic.tt
NOW = date -u +%Y-%m-%dT%H:%M:%S+00:00

.PHONY: wires2x wires2x-runs crossings
wires2x: netlists $(PY)
	@mkdir -p $(W2X); rm -f $(W2X)/*.run $(W2X)/ended; $(NOW) > $(W2X)/started
	$(MAKE) --no-print-directory -j$(W2X_JOBS) wires2x-runs
	@$(NOW) > $(W2X)/ended
	$(PY) sweeps/margins.py --w1 $(W1) --w2 $(W2X) --out doc/margins.md

wires2x-runs: $(W2X_RUNS:%=$(W2X)/%.run)

# signoff sim exits 1 while a row is unmet: the status is recorded, and margins.py reads the
# figures (a figure missing is "not run"; a missing values file fails it)
$(W2X)/%.run:
	@mkdir -p $(W2X); t0=$$($(NOW)); rc=0; \
	RANGE_ALL=1 signoff sim signoff/clockmult.toml $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) \
	  --at wire_k=2 -j 1 --out $(W2X)/$* > $(W2X)/$*.log 2>&1 || rc=$$?; \
	printf 'start=%s\nend=%s\nrc=%s\n' $$t0 $$($(NOW)) $$rc > $@; \
	echo "wires2x: $* exit $$rc"

# Each block's shortest bench at the four crossings (sweeps/crossings.toml); spe is left out.
# CROSS_BENCHES and CROSS_CORNERS narrow it.
CROSS := build/crossings
CROSS_JOBS ?= 3
CROSS_BENCHES ?= refgate ldo pfd cp cmp ocomb counters range
CROSS_CORNERS ?=
crossings: netlists $(PY)
	@mkdir -p $(CROSS); rm -f $(CROSS)/*.run; t0=$$($(NOW)); rc=0; \
	signoff sim sweeps/crossings.toml $(CROSS_BENCHES) $(if $(CROSS_CORNERS),--corner $(CROSS_CORNERS)) \
	  -j $(CROSS_JOBS) --out $(CROSS)/run \
	  > $(CROSS)/run.log 2>&1 || rc=$$?; \
	printf 'start=%s\nend=%s\nrc=%s\nbenches=%s\ncorners=%s\n' $$t0 $$($(NOW)) $$rc \
	  '$(CROSS_BENCHES)' '$(or $(CROSS_CORNERS),all)' > $(CROSS)/run.run
	$(PY) sweeps/crossings.py --run $(CROSS) --out doc/crossings.md
