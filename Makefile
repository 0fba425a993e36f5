# 16x forwarded-clock multiplier: build, main job and tests.
#   make          netlist every leaf cell (xschem) into build/netlist/
#   make lock     run the whole loop at the typical corner and plot doc/lock_tt.png
#   make test     the measurement scripts' tests, then the sign-off run
SHELL := bash
CELLS := refgate lsff dstage ocomb lvlup tspc pfd cp cmp ldo vpsel calmux
NETDIR := build/netlist
XSCHEM_HOME := $(CURDIR)/build/xschem-home
# The Python packages the project imports (requirements.txt) live in a venv of the build; its
# bin comes first on PATH, so the benches that signoff starts (python3 benches/...) find them.
VENV := $(CURDIR)/build/venv
PY := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all netlists lock range test pytest clean
all: netlists

netlists: $(CELLS:%=$(NETDIR)/%.spice)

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

lock: netlists $(PY)
	signoff sim signoff/clockmult.toml loop --corner tt
	$(PY) benches/plot_lock.py build/signoff/clockmult.sim.loop/spec/loop/tt doc/lock_tt.png

range: netlists $(PY)
	signoff sim signoff/clockmult.toml range --corner tt

pytest: $(PY)
	$(PY) -m pytest -q tests

test: netlists pytest
	signoff run signoff/clockmult.toml

clean:
	rm -rf build

# The trim search as the logic runs it (32 pumped cycles a bit) on transistors at tt, against
# bench spe's short search: about an hour and a half on one core, outside CI (doc/spe.md).
.PHONY: spe-literal
spe-literal: netlists
	signoff sim signoff/clockmult.toml spe --corner tt --at literal=1
	cat build/signoff/clockmult.sim.spe/spec/spe/tt_literal_1.0/command.log
