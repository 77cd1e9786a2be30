# CleanDot build, tests and benches

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/cleandot.toml
SIM := PATH=$(CURDIR)/.venv/bin:$$PATH $(SIGNOFF) sim $(CONFIG)
GENERATED := cells/cleandot_analog.spice benches/fixture/pins.spice benches/fixture/leds.spice \
	benches/stimulus_line.spice benches/stimulus_typ.spice

.PHONY: all venv netlists seq test typ line signoff layout pex clean

all: netlists seq layout

venv: .venv/bin/pytest

.venv/bin/pytest: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test,layout]'
	touch $@

# Regular netlists, fixtures and stimulus typed out by scripts
netlists: venv
	python3 scripts/analog_top.py
	python3 scripts/bench_fixtures.py
	$(PYTHON) -m cleandot.stimulus

# Sequencer synthesised to sky130_fd_sc_hd and written as a SPICE subcircuit
seq: build/seq/seq.spice

build/seq/seq.json: rtl/seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c scripts/synth_seq.tcl

build/seq/seq.spice: build/seq/seq.json scripts/seq_netlist.py
	python3 scripts/seq_netlist.py build/seq/seq.json build/seq/seq.spice

test: venv
	$(PYTHON) -m pytest -q tests

typ: venv seq layout
	$(SIM) typ --corner tt
	@cat build/signoff/cleandot.sim.typ/spec/typ/tt/post.log

line: venv seq layout
	$(SIM) line --corner tt

# Drawn core and its sign-off on Magic's extraction
layout: venv
	$(PYTHON) scripts/layout_core.py

pex: venv layout
	PATH=$(CURDIR)/.venv/bin:$$PATH $(SIGNOFF) run signoff/core.toml -j 2

signoff: venv seq layout
	PATH=$(CURDIR)/.venv/bin:$$PATH $(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
