PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/buck_hold.sim

.PHONY: all test pytest signoff sims plots blocks layout picture cp1 cp1-margin model clean

# MAIN JOB
all: plots

sims: $(PYTHON)
	signoff sim signoff/buck_hold.toml function --corner tt
	signoff sim signoff/buck_hold.toml dvdt --corner tt --samples 0

plots: sims
	MPLCONFIGDIR=build/matplotlib PYTHONPATH=python $(PYTHON) -m buckhold.plots \
		$(SIM).function/spec/function/tt/function.raw $(SIM).dvdt/spec/dvdt/tt/dvdt.raw doc

# TESTS AND SIGN-OFF
test: layout model pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON)
	signoff lock
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# LAYOUT
# the floating core, drawn from the kit's device generators into build/layout
layout: build/layout/hs_core.mag

build/layout/hs_core.mag: layout/hs_core.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/hs_core.tcl < /dev/null > build/layout.log 2>&1
	@! grep CLASH build/layout.log
	@test -f $@ || { grep -i error build/layout.log; exit 1; }
	@tail -1 build/layout.log

# MODEL
# the Verilog-A model, compiled by OpenVAF; the model bench fits and runs it
model: build/model/buck_hold.osdi

build/model/buck_hold.osdi: model/buck_hold.va
	mkdir -p build/model
	openvaf model/buck_hold.va -o $@

# MODEL SWEEPS
# outside CI: the model fitted at each corner by its bench, then swept in VX slew and in duty
MODEL_CORNERS := tt slow_cold fast_hot
.PHONY: model-dvdt model-duty
build/model-fit/%.txt: build/layout/hs_core.mag build/model/buck_hold.osdi \
		$(wildcard benches/model/*.spice) python/buckhold/model_fit.py
	mkdir -p build/model-fit
	signoff sim signoff/buck_hold.toml model --corner $* --samples 0 --out build/model-fit/$* > $@.part
	mv $@.part $@

model-dvdt model-duty: model-%: $(PYTHON) $(MODEL_CORNERS:%=build/model-fit/%.txt)
	status=0; \
	for corner in $(MODEL_CORNERS); do \
		echo "== $$corner"; \
		PYTHONPATH=python $(PYTHON) -m buckhold.model_sweep $* \
			--fit build/model-fit/$$corner/spec/model/$$corner --work build/model-$*/$$corner \
			|| { status=1; echo "== $$corner exited non-zero"; }; \
	done > build/model-$*.txt 2>&1; \
	cat build/model-$*.txt; exit $$status

# outside CI: the model against the extracted core in noise current drawn from the pair
# drains, with the latch holding, at tt
.PHONY: model-noise
model-noise: $(PYTHON) build/model-fit/tt.txt
	PYTHONPATH=python $(PYTHON) -m buckhold.model_noise --fit build/model-fit/tt/spec/model/tt \
		--work build/model-noise/tt > build/model-noise.txt 2>&1; \
		status=$$?; cat build/model-noise.txt; exit $$status

# C_P1 and the picture, from the extraction
# doc/hs_core_layout.png is generated: make picture
cp1: layout
	signoff extract signoff/hs_core.toml hs_core
	PYTHONPATH=python $(PYTHON) -m buckhold.layout cp1 build/extracted/hs_core.spice

picture: layout
	signoff extract signoff/hs_core.toml hs_core
	PYTHONPATH=python $(PYTHON_EXE) -m buckhold.layout png build/extracted/hs_core.gds doc/hs_core_layout.png

# PYTHON
$(PYTHON): requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PYTHON)

# KIT HEADERS
# plain ngspice runs of the block benches take the kit's models from here
build/kit/stdcells.spice:
	mkdir -p build/kit
	printf '.include %s\n' $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > $@

build/kit/%.spice:
	mkdir -p build/kit
	printf '.lib %s %s\n' $(KIT_LIB) $* > $@

# BLOCK BENCHES
# run outside CI at the typical corner, each in its own folder
blocks: build/kit/tt.spice build/kit/ss.spice build/kit/ff.spice build/kit/stdcells.spice
	for deck in benches/blocks/*.spice; do \
		name=$$(basename $$deck .spice); mkdir -p build/blocks/$$name; \
		(cd build/blocks/$$name && ngspice -b ../../../$$deck > run.log 2>&1) || exit 1; \
		grep ' = ' build/blocks/$$name/run.log | sed "s/^/$$name: /"; \
	done

# C_P1 MARGIN
# outside CI: the dvdt bench with capacitance added on each pair drain, every corner, nominal
# signoff sim exits non-zero when a point misses a row, which the sweep is there to find, so
# each corner must instead print a figure line for each of its five points.
cp1-margin: $(PYTHON)
	mkdir -p build
	: > build/cp1-margin.txt
	for corner in tt slow_cold fast_hot; do \
		signoff sim signoff/buck_hold.toml dvdt --corner $$corner --samples 0 \
			--at cp1_extra=0,30f,60f,120f,240f >> build/cp1-margin.txt 2>&1; \
		found=$$(grep -c "^dvdt $$corner cp1_extra=.*stress_v=" build/cp1-margin.txt); \
		[ "$$found" -eq 5 ] || { cat build/cp1-margin.txt; \
			echo "cp1-margin: $$corner gave $$found of 5 points"; exit 1; }; \
	done
	cat build/cp1-margin.txt

# CROSSINGS
# outside CI: each bench once at each crossing of the specification's ranges, nominal
CROSSINGS := slow_hot fast_cold fast_hot_low_supply vdd_high_vdr_low vdd_low_vdr_high \
	slow_passives_low fast_passives_high
.PHONY: crossings
crossings: $(PYTHON)
	mkdir -p build
	signoff validate benches/crossings.toml
	status=0; \
	for corner in $(CROSSINGS); do \
		for bench in function delay short_pulse deadtime dvdt timing static startup; do \
			echo "== $$bench $$corner"; \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
				|| { status=1; echo "== $$bench $$corner exited non-zero"; }; \
		done; \
	done > build/crossings.txt 2>&1; \
	cat build/crossings.txt; exit $$status

clean:
	rm -rf build

# DATASHEET
# outside CI: the runs of benches/datasheet.toml, nominal, into build/datasheet, then the
# datasheet's plots in doc/ and build/datasheet/figures.md. A run that fails is reported and
# the others still run; the target then exits non-zero. About 25 minutes of CPU, 15 on two cores.
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt,slow_cold,fast_hot
DATASHEET_CORES := 2
.PHONY: datasheet
datasheet: $(PYTHON) layout
	mkdir -p $(DATASHEET)
	signoff validate benches/datasheet.toml
	status=0; \
	run() { name=$$1; shift; echo "== $$name $$*"; \
		signoff sim benches/datasheet.toml "$$@" --samples 0 -j $(DATASHEET_CORES) --out $(DATASHEET)/$$name \
			|| { status=1; echo "== $$name exited non-zero"; }; }; \
	run delay_vx_dead delay_vx --corner $(DATASHEET_CORNERS) --at level_below=1.0,0.9,0.8,0.7,0.6,0.5; \
	run delay_vx_vin delay_vx --corner $(DATASHEET_CORNERS) --at level_share=0,1; \
	run function function --corner $(DATASHEET_CORNERS); \
	run delay delay --corner $(DATASHEET_CORNERS); \
	run deadtime deadtime --corner $(DATASHEET_CORNERS); \
	run dvdt dvdt --corner $(DATASHEET_CORNERS); \
	run dvdt_rates dvdt --corner $(DATASHEET_CORNERS) --at slew_rise=100e9,150e9; \
	run dvdt200 dvdt200 --corner $(DATASHEET_CORNERS); \
	run static static --corner $(DATASHEET_CORNERS) --at temp=-40,27,85,125; \
	run current current --corner tt; \
	run current_sweep current_sweep --corner tt; \
	run ready ready --corner $(DATASHEET_CORNERS); \
	run startup startup --corner $(DATASHEET_CORNERS); \
	signoff extract signoff/hs_core.toml hs_core || status=1; \
	PYTHONPATH=python $(PYTHON) -m buckhold.layout cp1 build/extracted/hs_core.spice \
		> $(DATASHEET)/cp1.txt || status=1; \
	PYTHONPATH=python $(PYTHON_EXE) -m buckhold.layout area build/extracted/hs_core.gds \
		>> $(DATASHEET)/cp1.txt || status=1; \
	cat $(DATASHEET)/cp1.txt; \
	MPLCONFIGDIR=build/matplotlib PYTHONPATH=python $(PYTHON) -m buckhold.datasheet draw \
		$(DATASHEET) doc || status=1; \
	exit $$status
