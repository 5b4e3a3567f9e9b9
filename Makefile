# ------------------------------------------------------------------------------
# Makefile: newsweep build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= /usr/bin/python3
VENV   := build/venv
PY     := $(VENV)/bin/python
SIM    := build/sim

CONFIGS := signoff/newsweep.toml signoff/ladder.toml

COSIM := $(SIM)/system_seq.vvp $(SIM)/startup_seq.vvp $(SIM)/step_seq.vvp

.PHONY: all venv cosim layout layout-plot gmid gmid-check unit system plots signoff crossings test clean

all: venv cosim layout

# ---------------------------------------------------------------- tools

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

# ---------------------------------------------------------------- sequencer images for d_cosim

$(SIM)/%.vvp: bench/%.sv rtl/nw_seq.sv
	@mkdir -p $(SIM)
	iverilog -g2012 -o $@ $^

cosim: $(COSIM)

# ---------------------------------------------------------------- ladder layout

# The GDS is redrawn on every call: the script takes seconds, and a planted fault
# in it must reach the GDS whatever the files' times.
# Magic's extraction then gives the capacitance of the compact wired netlist
# that the whole-circuit benches take for the ladder.
LAYOUT := build/layout

layout: venv
	@mkdir -p $(LAYOUT)
	$(PY) layout/nw_ladder.py $(LAYOUT)/nw_ladder.gds $(LAYOUT)/nw_ladder_wires.txt
	signoff extract signoff/ladder.toml nw_ladder
	$(PY) layout/ladder_compact.py spice/nw_ladder.spice $(LAYOUT)/nw_ladder_wires.txt \
	  build/extracted/nw_ladder.spice $(LAYOUT)/nw_ladder_compact.spice
	$(PY) layout/ladder_compact.py spice/nw_ladder.spice $(LAYOUT)/nw_ladder_wires.txt \
	  build/extracted/nw_ladder.spice $(LAYOUT)/nw_ladder_compact_check.spice nw_ladder_compact

# The datasheet's picture of the layout.
layout-plot: layout
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT)/nw_ladder.gds -rd png=doc/img/ladder_layout.png

# ---------------------------------------------------------------- gm/ID table

gmid: venv
	$(PY) scripts/gmid_extract.py data/gmid_sg13_hv.csv

# The committed table must be the one its script writes today.
gmid-check: venv
	@mkdir -p build/gmid
	$(PY) scripts/gmid_extract.py build/gmid/gmid_sg13_hv.csv
	diff -u data/gmid_sg13_hv.csv build/gmid/gmid_sg13_hv.csv

# ---------------------------------------------------------------- unit tests

unit: venv
	$(PY) -m unittest discover -s tests -v

# ---------------------------------------------------------------- runs

# The main job: the whole circuit at the typical corner.
system: all
	signoff sim signoff/newsweep.toml system --corner tt

# Datasheet plots from the typical-corner runs of system and dac_dc.
SYSTEM_RUN := build/signoff/newsweep.sim.system/spec/system/tt
DAC_DC_RUN := build/signoff/newsweep.sim.dac_dc/spec/dac_dc/tt
plots: system
	signoff sim signoff/newsweep.toml dac_dc --corner tt --samples 0
	$(PY) scripts/plot_datasheet.py $(SYSTEM_RUN) $(DAC_DC_RUN) doc/img

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  /usr/bin/time -f "$$config: %U s user, %S s system, %e s wall" signoff run $$config || status=1; \
	done; exit $$status

# The crossed corners, outside CI: the shortest bench of each block at five
# crossings of process, supply, temperature and passives. Misses are printed
# and recorded, not gated.
crossings: all
	-signoff run corners/crossings.toml
	@mkdir -p doc/runs
	cp build/signoff/crossings/spec/table.md doc/runs/crossings.md

test: all unit gmid-check signoff
	@echo "==== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
