# bosvc targets; `make check` is the test command that CI runs
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := bosvc_ystage bosvc_yxmirror bosvc_idac bosvc_zfollower bosvc_hpfollower bosvc_ibuffer

.PHONY: all setup demo check test pytest layout macro ystage-lvs top-lvs png signoff pending sim buck transfer r8 sweep datasheet crossings wireloads clean

all: test

# on a fresh machine: set up and run the main job (the buck bench at tt, doc/buck_tt.png)
demo: setup buck

# on a fresh machine: set up and pass the tests (what CI runs)
check: setup test

# Python packages that the project imports (system tools: ngspice, signoff, the IHP kit)
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# the test command: unit tests of the measurement code, the drawn blocks and macro built by their scripts,
# the stand-in matches of bosvc_ystage and the macro, then every sign-off configuration whole
test: pytest layout ystage-lvs top-lvs signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn blocks from layout/core.tcl, the macro bosvc from layout/top.tcl (GDS and LEF), then the
# extracted netlists of bosvc_ystage and of the flat macro (Magic's extraction with the isolated
# p-wells added as isolbox lines), all under build/layout
layout:
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) layout/core.tcl > build/layout.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/bosvc_zfollower.gds build/layout/bosvc_hpfollower.gds build/layout/bosvc_ibuffer.gds
	@for c in $(DRAWN); do test -s build/layout/$$c.gds || { echo "layout: no build/layout/$$c.gds (see build/layout.log)"; exit 1; }; done
	$(MAGIC) layout/top.tcl > build/top.log 2>&1
	@test -s build/layout/bosvc.gds && test -s build/layout/bosvc.lef || { echo "layout: no build/layout/bosvc.gds or .lef (see build/top.log)"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/bosvc.gds
	$(MAGIC) layout/extract.tcl > build/extract.log 2>&1
	@for c in bosvc_ystage bosvc; do test -s build/layout/$$c.extracted.spice || { echo "layout: no extracted $$c (see build/extract.log)"; exit 1; }; done
	@grep -h "^margin" build/layout.log build/top.log

# the macro is built with the blocks
macro: layout

# stand-in for signoff's lvs of bosvc_ystage, which refuses the isolbox: netgen with the kit's setup
# matches the MOS devices of Magic's extraction (dummies dropped) and the isolbox lines written from
# the drawn nBuLay against the schematic; it does not show that each nBuLay is on the net that its
# isolbox line names
ystage-lvs: layout
	cd build/layout && netgen -batch lvs "bosvc_ystage.lvs.spice bosvc_ystage" \
	  "../../cells/bosvc_ystage.spice bosvc_ystage" $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl \
	  ystage_lvs.out > ../ystage_lvs.log 2>&1
	@grep -q "Circuits match uniquely" build/layout/ystage_lvs.out \
	  && echo "ystage-lvs: bosvc_ystage's devices and nets match its schematic (netgen, isolbox by the extraction step)" \
	  || { echo "ystage-lvs: FAIL, see build/layout/ystage_lvs.out"; exit 1; }

# stand-in for signoff's lvs of the macro, which refuses the isolbox: netgen with the kit's setup
# matches Magic's flat extraction of bosvc (shorted dummies dropped, isolbox lines from the drawn
# nBuLay) against the flattened schematic; like ystage-lvs it does not show that each nBuLay is on
# the net that its isolbox line names
top-lvs: layout
	cat cells/bosvc_*.spice cells/bosvc.spice > build/layout/bosvc.schematic.spice
	cd build/layout && netgen -batch lvs "bosvc.lvs.spice bosvc" "bosvc.schematic.spice bosvc" \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl top_lvs.out > ../top_lvs.log 2>&1
	@grep -q "Circuits match uniquely" build/layout/top_lvs.out \
	  && echo "top-lvs: bosvc's devices and nets match its flattened schematic (netgen, isolbox by the extraction step)" \
	  || { echo "top-lvs: FAIL, see build/layout/top_lvs.out"; exit 1; }

# the model's wire loads (benches/model/wireloads.inc) from the macro's extraction and the blocks'
# own (signoff's pex of bosvc_core writes those), outside CI
wireloads: layout
	signoff run signoff/bosvc_core.toml --only pex
	$(PYTHON) -m bosvc.wireloads build/layout/bosvc.extracted.spice build/signoff/bosvc_core/netlists benches/model/wireloads.inc

# a PNG of each drawn cell and of the macro for the docs (doc/layout_CELL.png), outside CI
png: layout
	$(PYTHON_EXE) layout/png.py $(DRAWN) bosvc

signoff: pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c -j $(JOBS); done

# what is not met or not built yet
pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

# one bench at one corner while designing: make sim BENCH=lp_ac CORNER=tt
sim: layout
	signoff sim signoff/bosvc.toml $(BENCH) --corner $(CORNER)

# the main job: the buck bench at tt and a PNG of both outputs (doc/buck_tt.png)
buck: layout
	signoff sim signoff/bosvc.toml buck --corner tt --out build/buck
	$(PYTHON) -m bosvc.plots buck build/buck doc/buck_tt.png

# the ideal V_LP and V_HP transfers against the transistors' .ac at tt (codes 15 and 4)
transfer: layout
	signoff sim signoff/bosvc.toml transfer --corner tt --out build/transfer
	$(PYTHON) -m bosvc.plots transfer build/transfer doc/transfer_tt.png

# design review R8, outside CI: overload at twice the class-A range and back, codes 4 and 15, both
# polarities; code change 15 -> 1 -> 15; every locked corner (results in the README)
r8: layout
	signoff sim signoff/bosvc.toml overload --corner tt,ss_cold,ff_hot --at code=4,15 --at pol=1,-1 --out build/r8 -j $(JOBS)
	signoff sim signoff/bosvc.toml codestep --corner tt,ss_cold,ff_hot --out build/r8b -j $(JOBS)

# the LP and HP corners and the LP DC transimpedance at every code 1 to 15, outside CI, at the
# three locked corners (results in the datasheet)
sweep: layout
	signoff sim signoff/bosvc.toml code_sweep --corner tt,ss_cold,ff_hot -j 2 --out build/sweep

# the datasheet's curves outside CI (doc/datasheet_*.png, figures in build/sheet/datasheet.txt): the
# model at each corner and across temperature beside the code sweep, thd points, .noise and the
# 40-sample offset run on transistors
datasheet: layout
	signoff sim signoff/bosvc.toml model code_sweep --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/sheet/main
	signoff sim signoff/bosvc.toml noise offset --corner tt -j $(JOBS) --out build/sheet/tt
	signoff sim signoff/bosvc.toml model --corner tt --at temp=-40,85,125 -j $(JOBS) --out build/sheet/temp
	@# amplitudes above the rating miss row thd_code4 on purpose, so the exit code is not taken;
	@# bosvc.sheet fails on any run that gives no figure
	-signoff sim signoff/bosvc.toml thd_code --corner tt,ss_cold --at code=1,2,4,8,15 --at ipp=0.5u,1u,2u,5u -j $(JOBS) --out build/sheet/thd
	$(PYTHON) -m bosvc.sheet build/sheet doc

# the crossings outside CI: every bench that a row uses, at the five crossing corners of
# signoff/crossings/corners.toml, no mismatch (results in README). The configuration is written under
# build/ from signoff/bosvc.toml (its benches, options and own rows, less the faults).
CROSS_BENCHES := lp_ac lp_dc lp_src thd thd_code hp_thd zf_loop ib_loop startup buck buck_psr psr_band idac power noise ystage transfer offset zt shunt
crossings: layout
	mkdir -p build/cross
	{ echo 'include = "signoff/bosvc.limits.toml"'; echo 'name = "bosvc"'; cat signoff/crossings/corners.toml; \
	  awk '/^# planted faults/{exit} !/^include/ {print}' signoff/bosvc.toml; } > build/cross/crossings.toml
	signoff sim build/cross/crossings.toml $(CROSS_BENCHES) --corner ss_hot,ff_cold,ff_hot_lv,ss_passfast,ff_passslow --samples 0 -j $(JOBS) --out build/cross/out

clean:
	rm -rf build .pytest_cache
