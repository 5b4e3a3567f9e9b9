# ------------------------------------------------------------------------------
# Makefile: newsweep build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= /usr/bin/python3
VENV   := build/venv
PY     := $(VENV)/bin/python
SIM    := build/sim

CONFIGS := signoff/newsweep.toml signoff/ladder.toml signoff/hold.toml signoff/hold_drv.toml

COSIM := $(SIM)/system_seq.vvp $(SIM)/startup_seq.vvp $(SIM)/step_seq.vvp $(SIM)/sawtooth_seq.vvp

.PHONY: all build venv cosim seq-bench layout layout-ladder layout-hold layout-drv compact pex pex-hold pex-drv layout-plot flow gmid gmid-check unit system model triangle plots signoff signoff-run crossings test clean

# The three layouts and their extractions are independent of each other, and
# the hold driver's (about 100 s of KLayout PCells, one at a time) is the
# longest: all builds them four at a time, each block in its own folder (the
# note "Layout scripts: a kit PCell that failed when another KLayout ran at
# once"). Serially they took about 4 of CI's minutes.
all:
	$(MAKE) --no-print-directory -j4 --output-sync=target build

build: venv cosim layout compact pex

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

# ---------------------------------------------------------------- sequencer bench

# The sign-off runs it through signoff/newsweep.toml (bench seq_bench).
seq-bench:
	@mkdir -p $(SIM)/seq_bench
	SIGNOFF_DIR=$(SIM)/seq_bench sh tb/seq_bench.sh

# ---------------------------------------------------------------- layouts

# The GDS are redrawn on every call: the scripts take seconds to a minute and a
# half (one KLayout call for each PCell), and a planted fault in them must reach
# the GDS whatever the files' times.
LAYOUT := build/layout

layout: layout-ladder layout-hold layout-drv

# One target a block, so that a planted fault redraws only its own block.
layout-ladder: venv
	@mkdir -p $(LAYOUT)
	$(PY) layout/nw_ladder.py $(LAYOUT)/nw_ladder.gds $(LAYOUT)/nw_ladder_wires.txt

layout-hold: venv
	@mkdir -p $(LAYOUT)
	$(PY) layout/nw_hold.py $(LAYOUT)/nw_hold.gds

layout-drv: venv
	@mkdir -p $(LAYOUT)
	$(PY) layout/nw_hold_drv.py $(LAYOUT)/nw_hold_drv.gds

# Magic's extraction of the drawn ladder gives the capacitance of the compact
# wired netlist that the whole-circuit benches take for it. It stops where the
# layout does not match the schematic. ladder_dc runs the compact and a renamed
# copy of the schematic beside Magic's netlist.
compact: layout-ladder
	signoff extract signoff/ladder.toml nw_ladder
	$(PY) layout/ladder_compact.py spice/nw_ladder.spice $(LAYOUT)/nw_ladder_wires.txt \
	  build/extracted/nw_ladder.spice $(LAYOUT)/nw_ladder_compact.spice
	$(PY) layout/ladder_compact.py spice/nw_ladder.spice $(LAYOUT)/nw_ladder_wires.txt \
	  build/extracted/nw_ladder.spice $(LAYOUT)/nw_ladder_compact_check.spice nw_ladder_compact
	sed -E 's/^(\.subckt|\.ends)([[:space:]]+)nw_ladder\b/\1\2nw_ladder_schematic/' spice/nw_ladder.spice \
	  > $(LAYOUT)/nw_ladder_schematic_check.spice

# The whole-circuit benches of newsweep take Magic's netlists of the hold
# channel and the hold driver with the resistor bodies on VSS (see
# layout/body_caps.py), and the hold driver's fingers joined into one device
# each (layout/fold_fingers.py); hold.toml and hold_drv.toml judge Magic's own.
pex: pex-hold pex-drv

pex-hold: layout-hold
	signoff extract signoff/hold.toml nw_hold
	$(PY) layout/body_caps.py build/extracted/nw_hold.spice $(LAYOUT)/nw_hold_pex.spice

pex-drv: layout-drv
	signoff extract signoff/hold_drv.toml nw_hold_drv
	$(PY) layout/body_caps.py build/extracted/nw_hold_drv.spice $(LAYOUT)/nw_hold_drv_bodies.spice
	$(PY) layout/fold_fingers.py $(LAYOUT)/nw_hold_drv_bodies.spice $(LAYOUT)/nw_hold_drv_pex.spice

# The datasheet's pictures of the layouts.
layout-plot: layout
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT)/nw_ladder.gds -rd png=doc/img/ladder_layout.png
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT)/nw_hold.gds -rd png=doc/img/hold_layout.png
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT)/nw_hold_drv.gds -rd png=doc/img/hold_drv_layout.png

# ---------------------------------------------------------------- sequencer flow

# The seq_flow bench builds its own copy in its run folder; this one is for
# looking at the layout and reports while working.
FLOW := build/flow

flow: venv
	rm -rf $(FLOW)
	flow/run.sh $(FLOW)
	$(PY) scripts/flow_report.py $(FLOW)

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

# The main job: the whole circuit at the typical corner. The co-simulated
# sequencer writes a progress line every ten frames into the run's log, which
# is followed here while the run lasts.
SYSTEM_OUT := build/signoff/system

system: all
	@signoff sim signoff/newsweep.toml system --corner tt --out $(SYSTEM_OUT) & sim=$$!; \
	  tail --pid=$$sim -F -n +1 $(SYSTEM_OUT)/spec/system/tt/run.log 2>/dev/null | grep --line-buffered '^system_seq:'; \
	  wait $$sim

# The model against the transistors (INL beside an ideal DAC's; step response
# and sampled noise), and the triangle, sawtooth and single ramp through the
# model, at the typical corner.
model: all
	signoff sim signoff/newsweep.toml model --corner tt
	signoff sim signoff/newsweep.toml model_time --corner tt

triangle: all
	signoff sim signoff/newsweep.toml triangle --corner tt

# Datasheet curves from the runs that the last signoff run of newsweep left.
PLOT_RUN ?= build/signoff/newsweep/spec
plots: venv
	$(PY) scripts/plot_datasheet.py $(PLOT_RUN) doc/img

# The four configurations run side by side, each writing its own log, printed
# when all are done. signoff starts newsweep's runs in the order of its rows,
# so the whole-circuit system runs (13 minutes at slow) start only once the
# rows before them have their runs; in the sign-off run of 9246082 they
# started 9.1 minutes in and ended the spec check at 22.3 minutes, with cores
# idle in its last six. The three block configurations run at lower priority,
# so that newsweep's runs come first and theirs fill the idle cores.
LOGS := build/logs

signoff: all
	@$(MAKE) --no-print-directory signoff-run

# signoff and the makes that it calls (the flow's, the faults' builds) run as
# from a shell, outside the job server of make test's own jobs (the note
# "Sequencer flow stopped under a parallel make").
signoff-run:
	@mkdir -p $(LOGS) && rm -f $(LOGS)/signoff-*
	@unset MAKEFLAGS MFLAGS MAKELEVEL; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  nice=""; [ "$$name" = newsweep ] || nice="nice -n 10"; \
	  ( /usr/bin/time -f "$$config: %U s user, %S s system, %e s wall" $$nice signoff run $$config \
	      > $(LOGS)/signoff-$$name.log 2>&1; echo $$? > $(LOGS)/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; cat $(LOGS)/signoff-$$name.log; \
	  [ "$$(cat $(LOGS)/signoff-$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# The crossed corners, outside CI: the shortest bench of each block at five
# crossings of process, supply, temperature and passives, and the mismatch
# run of dac_dc, the full-scale step and the model against the transistors and
# an ideal DAC at the two hot low-supply ones. Misses are printed and
# recorded, not gated.
crossings: all
	-signoff run corners/crossings.toml
	@mkdir -p doc/runs
	{ echo "# Crossed corners"; echo; \
	  echo "Generated by make crossings (signoff run corners/crossings.toml) from the spec table of its run."; echo; \
	  cat build/signoff/crossings/spec/table.md; } > doc/runs/crossings.md

# The unit tests (about 2 minutes, most of it the model's Icarus runs) and the
# gm/ID check run beside the sign-off runs, each target's output printed
# whole when it ends.
test: all
	@$(MAKE) --no-print-directory -j3 --output-sync=target unit gmid-check signoff-run
	@echo "==== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
