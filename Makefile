# bosvc: the targets. `make test` is the project's test command (what CI runs).
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all setup demo check test pytest signoff pending sim buck transfer r8 crossings clean

all: test

# on a fresh machine: set up and run the main job (the buck bench at tt, docs/buck_tt.png)
demo: setup buck

# on a fresh machine: set up and pass the tests (what CI runs)
check: setup test

# Python packages that the project imports (system tools: ngspice, signoff, the IHP kit)
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# the test command: unit tests of the measurement code, then every sign-off configuration whole
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c -j $(JOBS); done

# what is not met or not built yet
pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

# one bench at one corner while designing: make sim BENCH=lp_ac CORNER=tt
sim:
	signoff sim signoff/bosvc.toml $(BENCH) --corner $(CORNER)

# the main job: the buck bench at tt and a PNG of both outputs (docs/buck_tt.png)
buck:
	signoff sim signoff/bosvc.toml buck --corner tt --out build/buck
	$(PYTHON) -m bosvc.plots buck build/buck docs/buck_tt.png

# the ideal V_LP and V_HP transfers against the transistors' .ac at tt (codes 15 and 4)
transfer:
	signoff sim signoff/bosvc.toml transfer --corner tt --out build/transfer
	$(PYTHON) -m bosvc.plots transfer build/transfer docs/transfer_tt.png

# design review R8, outside CI: overload at twice the class-A range and back, codes 4 and 15, both
# polarities; code change 15 -> 1 -> 15; every locked corner (results in docs/design-review.md)
r8:
	signoff sim signoff/bosvc.toml overload --corner tt,ss_cold,ff_hot --at code=4,15 --at pol=1,-1 --out build/r8 -j $(JOBS)
	signoff sim signoff/bosvc.toml codestep --corner tt,ss_cold,ff_hot --out build/r8b -j $(JOBS)

# the crossings outside CI: every bench that a row uses, at the five crossing corners of
# signoff/crossings/corners.toml, no mismatch (results in README). The configuration is written under
# build/ from signoff/bosvc.toml (its benches, options and own rows, less the faults).
CROSS_BENCHES := lp_ac lp_dc thd zf_loop ib_loop startup buck idac power noise ystage transfer offset zt shunt
crossings:
	mkdir -p build/cross
	{ echo 'include = "signoff/bosvc.limits.toml"'; echo 'name = "bosvc"'; cat signoff/crossings/corners.toml; \
	  awk '/^# ---- Planted faults/{exit} !/^include/ {print}' signoff/bosvc.toml; } > build/cross/crossings.toml
	signoff sim build/cross/crossings.toml $(CROSS_BENCHES) --corner ss_hot,ff_cold,ff_hot_lv,ss_passfast,ff_passslow --samples 0 -j $(JOBS) --out build/cross/out

clean:
	rm -rf build .pytest_cache
