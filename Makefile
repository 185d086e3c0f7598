# RAJAH-BALUN build.
#   make           the leaves' netlists and the drawn core, then the whole LNA at the typical
#                  corner: every bench once through signoff on the extraction, printing its
#                  figures
#   make netlist   the five leaves: xschem/NAME.sch -> build/xschem/NAME.spice (.subckt NAME)
#   make layout    the drawn core: layout/rajah_balun.tcl -> build/layout/rajah_balun.gds (Magic)
#   make lvs-schematic  the core for LVS: build/lvs/rajah_balun.spice (no wire estimates)
#   make venv      build/venv with the Python packages of requirements.txt (PyPI)
#   make test      what CI runs: the netlists, the drawn core and the venv, the known-answer
#                  tests (pytest), `signoff run` on every configuration in signoff/, then
#                  the pending list
#   make layout-png  doc/layout.png, drawn from the GDS by KLayout (scripts/layout_png.py)
#   make headroom, make nf-search
#                  records on the schematic view (config/), written to doc/; not in CI
#   make iip3-sweep, make crossings, make mismatch-corners, make temperature,
#   make iip2-mismatch
#                  records on the drawn core's extraction, written to doc/; not in CI
#   make datasheet the curves in doc/*.png and the results table in doc/datasheet.md; not in CI
# `signoff` (installed on the machine) is the project's sign-off; only SIGNOFF PASS signs off.

PDK_ROOT ?= $(error PDK_ROOT is not set)
XSCHEM   ?= xschem
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES   := rb_cg rb_cs rb_mirror rb_bias rb_load
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

# Each leaf's ports, in order: the .subckt line the core (spice/rajah_balun.spice) expects.
# The schematics order them by the pins' sim_pinnumber; the netlist rule checks the result.
PORTS_rb_cg     := IN GCG GCAS OUTP DCG VSS
PORTS_rb_cs     := GCS GCAS OUTN BLD X VSS
PORTS_rb_mirror := IREF VBN VBC VBS VDD VSS
PORTS_rb_bias   := IN VBN VBC VBS GCG GCS GCAS VSS
PORTS_rb_load   := VDD OUTP OUTN BLD VSS

.PHONY: all test netlist typical signoff benchtests layout lvs-schematic layout-png headroom venv \
        iip3-sweep crossings mismatch-corners temperature iip2-mismatch nf-search datasheet
.DELETE_ON_ERROR:

BENCHES  := ac noise sp tran twotone startup p1db iip2 model
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: typical

# The whole LNA at tt, one bench at a time (signoff sim also runs the ac bench's mismatch
# samples, since a row holds ac at 30 samples).
typical: netlist layout venv
	@for b in $(BENCHES); do signoff sim signoff/rajah_balun.toml $$b --corner tt || exit 1; done

# The model, the model bench and the tests run in a venv of the build folder, with the
# packages of requirements.txt from PyPI.
VENV   := build/venv
PYTHON ?= $(VENV)/bin/python

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

test: netlist venv benchtests signoff
	@echo "== signoff/pending (rows and parts not met or not built yet)"
	@cat signoff/pending

# Known-answer tests (tests/cases): the decks' own arithmetic on hand-written ideal cores,
# the model, the model bench's and the scripts' own arithmetic.
benchtests: netlist venv
	$(PYTHON) -m pytest -q tests

# Every configuration, whole (the drawn core's takes the GDS and the LVS netlist). signoff
# exits 0 on PASS and OPEN, non-zero on FAIL or ERROR.
signoff: netlist layout venv
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

netlist: $(NETLISTS)

# The records below run two simulations at a time and write their files in doc/, misses
# included. The headroom and NF search records take the schematic view from config/ (the
# leaves with rb_wires), since they read device parameters or patch the leaves.
JOBS ?= 2

# Vds - Vdsat of every MOSFET in the core at every corner, and over the tran bench's tone
# for rb_cg and rb_cs; fails, after writing, when one is under 50 mV.
headroom: netlist venv
	signoff sim config/headroom.toml headroom -j $(JOBS) --out build/headroom
	$(PYTHON) scripts/headroom.py build/headroom/spec/headroom doc/headroom.md

# IIP3 and the IM3 slope against the two-tone level, -45 to -15 dBm, at tt, ss_hot and
# ss_hot_rlow, on the extraction.
iip3-sweep: netlist layout venv
	$(PYTHON) scripts/iip3_sweep.py --jobs $(JOBS) build/iip3-sweep doc/iip3-sweep.md

# The ac, noise and tran benches at the crossings of the specification's ranges, as signoff
# judges their rows, on the extraction (config/crossings.toml).
crossings: netlist layout venv
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) build/crossings doc/crossings.md

# The ac bench's 30 fixed-seed mismatch samples at tt, ss_hot_rlow, ss_cold and ff_cold, on
# the extraction. make datasheet reads their figures from build/mismatch-corners/.
mismatch-corners: netlist layout venv
	$(PYTHON) scripts/mismatch_corners.py --jobs $(JOBS) build/mismatch-corners doc/mismatch-corners.md

# The iip2 bench's 30 fixed-seed mismatch samples and its nominal run at tt, on the
# extraction. make datasheet draws their histogram from build/iip2-mismatch/.
iip2-mismatch: netlist layout venv
	$(PYTHON) scripts/iip2_mismatch.py --jobs $(JOBS) build/iip2-mismatch doc/iip2-mismatch.md

# The ac and noise benches from -40 to 85 C, typical at 1.8 V and slow at 1.71 V with the
# passives nominal, on the extraction (config/temperature.toml). make datasheet draws its data.
temperature: netlist layout venv
	$(PYTHON) scripts/temperature.py --jobs $(JOBS) build/temperature doc/temperature.md

# A bounded search over the sizes that set NF's band edges: noise, ac and headroom at the two
# hot corners for each point, its best points at all five. Every point is in doc/nf-search.md.
nf-search: netlist venv
	$(PYTHON) scripts/nf_search.py --jobs $(JOBS) build/nf-search doc/nf-search.md

# The ac and noise benches on the extraction at tt and at each curve's worst corner, drawn
# into doc/ with make iip3-sweep's data, and the results table from the values files of
# both views' signoff runs (override with EXTRACTED_VALUES=..., SCHEMATIC_VALUES=...). The
# model's mismatch tables take the model bench at every corner and make mismatch-corners'
# samples, and fail while either is missing. Needs matplotlib in $(PYTHON).
EXTRACTED_VALUES ?= build/signoff/rajah_balun/spec/values.csv
SCHEMATIC_VALUES ?= build/signoff/rajah_balun-schematic/spec/values.csv

datasheet: netlist layout venv
	$(PYTHON) scripts/datasheet.py --jobs $(JOBS) --extracted $(EXTRACTED_VALUES) \
	  --schematic $(SCHEMATIC_VALUES) build/datasheet doc/datasheet.md

# top_is_subckt wraps the netlist in .subckt NAME ... .ends. xschem wants $HOME/.xschem
# (CI has an empty HOME); undo_type memory keeps parallel runs (make -j) from sharing undo
# files, which makes some of them exit 1 with no netlist. xschem exits 0 when a symbol is
# missing, so the netlist is checked: no missing symbol, and the ports in order.
build/xschem/%.spice: xschem/%.sch Makefile
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< </dev/null
	@if grep -q 'IS MISSING' $@; then \
	  echo "$@: xschem could not find a symbol:"; grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	@grep -qxF '.subckt $* $(PORTS_$*)' $@ || { \
	  echo "$@: expected '.subckt $* $(PORTS_$*)', got:"; grep -i '^\.subckt' $@; \
	  rm -f $@; exit 1; }

# The core as drawn, for LVS: spice/rajah_balun.spice's core subcircuit without the
# xwires instance (rb_wires holds ideal capacitors, which have no layout), then the
# five leaves.
lvs-schematic: build/lvs/rajah_balun.spice

build/lvs/rajah_balun.spice: spice/rajah_balun.spice $(NETLISTS) Makefile
	@mkdir -p $(@D)
	@{ echo "* rajah_balun as drawn, for LVS (generated by make from spice/rajah_balun.spice)"; \
	  awk '/^\.subckt rajah_balun /{keep=1} keep && tolower($$1) != "xwires" {print} /^\.ends rajah_balun/{keep=0}' \
	    spice/rajah_balun.spice; \
	  cat $(NETLISTS); } > $@
	@grep -q '^\.subckt rajah_balun ' $@ && ! grep -qi 'rb_wires' $@ || { \
	  echo "$@: no core subcircuit, or the wire estimates are still in it"; rm -f $@; exit 1; }

# The drawn core. Magic runs the script in a fresh folder (it reads back any .mag it
# finds) and writes the GDS there; a script that stops early leaves no GDS.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/rajah_balun.gds build/lvs/rajah_balun.spice

build/layout/rajah_balun.gds: layout/rajah_balun.tcl Makefile
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rajah_balun.tcl \
	  </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "$@: not written; see $(@D)/magic.log"; exit 1; }

# A small picture of the drawn core for the docs, with KLayout's Python module.
PYTHON_EXE ?= python3

layout-png: build/layout/rajah_balun.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/layout.png
