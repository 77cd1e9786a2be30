# CleanDot build, tests and benches

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
JOBS ?= 2
CONFIG := signoff/cleandot.toml
SIGNOFF_PATH := PATH=$(CURDIR)/.venv/bin:$$PATH
SIM := $(SIGNOFF_PATH) $(SIGNOFF) sim $(CONFIG)
GENERATED := cells/cleandot_analog.spice benches/fixture/pins.spice benches/fixture/leds.spice benches/fixture/led_source.spice \
	benches/stimulus_line.spice benches/stimulus_typ.spice benches/stimulus_pulse.spice benches/stimulus_pulse_diode.spice

.PHONY: all venv netlists seq test typ line rtl flow signoff record datasheet layout pex model chain crossings crossings-line corners mc nodeset bench-cost edge-budget pulse-diode clean

all: netlists seq layout

venv: .venv/bin/pytest

.venv/bin/pytest: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test,layout,doc]'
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

# Sequencer RTL against its reference model, and its layout through the stock OpenROAD flow
rtl: venv
	$(SIM) rtl

flow: venv
	PYTHONPATH=. $(PYTHON) benches/flow.py

# Drawn core, its LEF abstract, and its sign-off on Magic's extraction
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: venv
	$(PYTHON) scripts/layout_core.py
	$(MAGIC) scripts/core_lef.tcl > build/layout/core_lef.log 2>&1 || (cat build/layout/core_lef.log; exit 1)
	@grep "^core_lef:" build/layout/core_lef.log

# Current rows on the extracted core: untrimmed, trim, span and LED regulation
CORE_BENCHES := untrimmed trim pixel led

pex: venv seq layout
	$(SIGNOFF_PATH) $(SIGNOFF) run signoff/core.toml -j $(JOBS)
	$(SIM) $(CORE_BENCHES) --samples 0 -j $(JOBS)

# Model fitted at tt, its parameter table, and the files that the datasheet reads
MODEL_OUT := build/signoff/model

model: venv layout
	$(SIM) model --corner tt -j $(JOBS) --out $(MODEL_OUT); status=$$?; \
	$(PYTHON) scripts/model_parameters.py $(MODEL_OUT)/spec/model/tt && exit $$status

# Seeds of the benches' operating points: the running state at every corner, range, supply, temperature and the chip
# codes that the trim and LED benches solve, from scratch. Rerun after a change to a cell or the layout.
nodeset: venv layout
	$(SIGNOFF_PATH) $(PYTHON) scripts/nodeset.py --jobs $(JOBS)

# Every row's worst value in the last record against the record at the start of the bench rework
bench-cost: venv
	$(PYTHON) scripts/bench_cost.py

# Runs outside CI, each recorded under runs/ even when a row misses
chain: venv
	$(SIM) chain --corner tt --samples 100 -j $(JOBS) --out build/signoff/chain; status=$$?; \
	$(RECORD) --title "CleanDot reference chain under mismatch" --folder build/signoff/chain --out runs/chain.md \
		--command "signoff sim $(CONFIG) chain --corner tt --samples 100 -j $(JOBS)" \
		--note "The reference chain, master and one channel run from their schematics with 100 samples of the kit's mismatch at tt in both ranges. This is the run that the model's unit sigmas come from." \
		&& exit $$status

CROSSINGS := ss_hot,ff_low_hot,ss_shifter,ss_res_low,ff_res_high,ss_res_low_cold,ff_res_high_hot
CROSSING_BENCHES := untrimmed refchain trim led loop startup pulse
RECORD := $(PYTHON) benches/record.py

crossings: venv seq layout
	$(SIGNOFF_PATH) $(SIGNOFF) sim runs/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/signoff/crossings; status=$$?; \
	$(RECORD) --title "CleanDot at the crossings" --folder build/signoff/crossings --out runs/crossings.md \
		--command "signoff sim runs/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS)" \
		--note "Every bench (untrimmed, refchain, trim, led, loop, startup and pulse) runs at each of the seven crossings of the specification's ranges, against the rows of signoff/cleandot.toml, with the core on its extraction as in CI (refchain takes its blocks from the schematic). Sign-off labels a run schematic while any block in it is one." \
		&& exit $$status

# The whole driver at the two crossings where VDDL is lowest and the logic and level shifter slowest
LINE_CROSSINGS := ss_hot,ss_shifter

crossings-line: venv seq layout
	$(SIGNOFF_PATH) $(SIGNOFF) sim runs/crossings/crossings.toml line --corner $(LINE_CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/signoff/crossings_line; status=$$?; \
	$(RECORD) --title "CleanDot line run at the slow crossings" --folder build/signoff/crossings_line --out runs/crossings_line.md \
		--command "signoff sim runs/crossings/crossings.toml line --corner $(LINE_CROSSINGS) --samples 0 -j $(JOBS)" \
		--note "The whole driver, sequencer included, runs at ss 85 C and at ss with VDDA 3.6 V and VDDL 1.62 V, with the core on its extraction. The other three crossings do not run it." \
		&& exit $$status

corners: venv seq layout
	$(SIGNOFF_PATH) $(SIGNOFF) sim $(CONFIG) typ --corner tt,slow,fast -j $(JOBS) --out build/signoff/corners; status=$$?; \
	$(RECORD) --title "CleanDot typ at every corner" --folder build/signoff/corners --out runs/corners.md \
		--command "signoff sim $(CONFIG) typ --corner tt,slow,fast -j $(JOBS)" \
		--note "The sixteen-level run is held to its rows at tt, slow and fast." \
		&& exit $$status

mc: venv seq layout
	$(SIGNOFF_PATH) $(SIGNOFF) sim runs/mc/mc.toml typ --corner tt --samples 8 -j $(JOBS) --out build/signoff/mc; status=$$?; \
	$(RECORD) --title "CleanDot typ under mismatch" --folder build/signoff/mc --out runs/mc.md \
		--command "signoff sim runs/mc/mc.toml typ --corner tt --samples 8 -j $(JOBS)" \
		--note "Eight samples of the kit's mismatch at tt come from sign-off's fixed seeds, and the nominal run comes with them for the rows of signoff/cleandot.toml." \
		&& exit $$status

# Level-1 edge budget from the pulse bench's figures in the sign-off record and in the record before the switch redesign
edge-budget: venv
	$(PYTHON) scripts/edge_budget.py

# Pulse bench with a plain diode in series with each LED, which carries no reversed current
PULSE_DIODE_NOTE := The pulse bench runs at tt, slow and fast in both ranges with a plain ngspice diode (the default model, with no capacitance) \
	between OUT and each LED's 200 ohm in the bench fixture. Each copy's LED source is lowered by what a replica of the same diode drops at that \
	copy's channel current from the operating point, so OUT's on-level matches the plain pulse bench at 1.2 V and at 1.7 V, as out_on_err_mv shows.

pulse-diode: venv layout
	$(SIGNOFF_PATH) $(SIGNOFF) sim runs/diode/diode.toml pulse_diode --corner tt,slow,fast -j $(JOBS) \
		--out build/signoff/pulse_diode; status=$$?; \
	$(RECORD) --title "CleanDot pulse with a diode in series with each LED" --folder build/signoff/pulse_diode --out runs/pulse_diode.md \
		--command "signoff sim runs/diode/diode.toml pulse_diode --corner tt,slow,fast -j $(JOBS)" \
		--note "$(PULSE_DIODE_NOTE)" \
		&& exit $$status

# Whole sign-off run, recorded in runs/signoff.md and runs/signoff/ even when a row misses
SIGNOFF_NOTE := Every row of signoff/cleandot.toml is judged at its corners, with the core on its extraction. Sign-off labels a run schematic while any block in it is one.

signoff: venv seq layout
	$(SIGNOFF_PATH) $(SIGNOFF) run $(CONFIG); status=$$?; \
	$(RECORD) --title "CleanDot sign-off" --folder build/signoff/cleandot --out runs/signoff.md \
		--command "signoff run $(CONFIG)" --note "$(SIGNOFF_NOTE)" && exit $$status

# Records of the last .ci/run in this clone: every configuration's verdict, checks and faults, and CI's time and memory
record: venv
	$(RECORD) --ci build/ci --config $(CONFIG) --title "CleanDot sign-off" --out runs/signoff.md \
		--note "The run is the one that .ci/run made, with the other configurations of signoff/ beside it. $(SIGNOFF_NOTE)"

# Datasheet and its plots from the run records
# Give DATASHEET_FLAGS="--without pixel" while runs/model/pixel.csv does not exist.
DATASHEET_FLAGS ?=

datasheet: venv
	$(PYTHON) scripts/datasheet.py $(DATASHEET_FLAGS)

clean:
	rm -rf build
