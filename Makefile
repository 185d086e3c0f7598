# RAJAH-BALUN build.
#   make           the leaves' netlists, then the whole LNA at the typical corner: every bench
#                  once through signoff, printing its figures (schematic view)
#   make netlist   the five leaves: xschem/NAME.sch -> build/xschem/NAME.spice (.subckt NAME)
#   make test      what CI runs: the netlists, the known-answer tests of the benches' own
#                  arithmetic (pytest), `signoff run` on every configuration in signoff/,
#                  then the pending list
#   make headroom, make iip3-sweep, make crossings
#                  records on the schematic view (config/), written to doc/; not in CI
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

.PHONY: all test netlist typical signoff benchtests headroom iip3-sweep crossings
.DELETE_ON_ERROR:

BENCHES  := ac noise sp tran twotone startup
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: typical

# The whole LNA at tt, one bench at a time (signoff sim also runs the ac bench's mismatch
# samples, since a row holds ac at 30 samples).
typical: netlist
	@for b in $(BENCHES); do signoff sim signoff/rajah_balun.toml $$b --corner tt || exit 1; done

PYTHON ?= python3

test: netlist benchtests signoff
	@echo "== signoff/pending (rows and parts not met or not built yet)"
	@cat signoff/pending

# Known-answer tests of the decks' own arithmetic, on hand-written ideal cores (tests/cases).
benchtests: netlist
	$(PYTHON) -m pytest -q tests/test_benches.py

# Every configuration, whole. signoff exits 0 on PASS and OPEN, non-zero on FAIL or ERROR.
signoff: netlist
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

netlist: $(NETLISTS)

# The records below run the schematic view from config/ (the leaves with rb_wires), two
# simulations at a time, and write their files in doc/, misses included.
JOBS ?= 2

# Vds - Vdsat of every MOSFET in the core at every corner, and over the tran bench's tone
# for rb_cg and rb_cs; fails, after writing, when one is under 50 mV.
headroom: netlist
	signoff sim config/headroom.toml headroom -j $(JOBS) --out build/headroom
	$(PYTHON) scripts/headroom.py build/headroom/spec/headroom doc/headroom.md

# IIP3 and the IM3 slope against the two-tone level, -45 to -15 dBm, at tt and ss_hot_rlow.
iip3-sweep: netlist
	$(PYTHON) scripts/iip3_sweep.py --jobs $(JOBS) build/iip3-sweep doc/iip3-sweep.md

# The ac and noise benches at the crossings of the specification's ranges, as signoff
# judges their rows (config/crossings.toml).
crossings: netlist
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) build/crossings doc/crossings.md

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
