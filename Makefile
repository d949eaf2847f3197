# agave-ramp build, benches and checks
CONFIG = signoff/agave_ramp.toml
OUTSIDE = benches/diagnostics.toml
PYTHON ?= python3
CROSSINGS = ss_cold_high,ss_hot_low,ss_wcs_hot_low,ff_hot_low,ff_cold_high,ss_bcs_cold_low,ff_wcs_hot_high

.PHONY: all setup conversion crossings droop-currents model-check offset-spread plots logic flow test pytest signoff pending rules layout drc
all: rtl

# Python packages that the benches and tests use (.ci/run installs the Debian ones)
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Three conversions at the typical corner, their codes printed. Each run is shown as it
# starts and ends; the figures come when all three are done.
conversion: setup rtl layout
	@rm -rf build/conversion build/conversion.txt
	@signoff sim $(OUTSIDE) converter --corner typical --out build/conversion > build/conversion.txt 2>&1 & \
	sim=$$!; tail -n +1 -F --pid=$$sim build/conversion/spec/converter/typical/progress.log 2>/dev/null; \
	wait $$sim; status=$$?; cat build/conversion.txt; exit $$status

# Short block benches and a 50% conversion at the crossings of process, supply,
# temperature and passives, written to doc/crossings.rst
crossings: setup rtl
	@rm -rf build/crossings
	signoff sim $(OUTSIDE) bias_wake ramp sampler sampler_leak noise autozero_loop midscale \
		--corner $(CROSSINGS) --schematic --out build/crossings > build/crossings.txt 2>&1; \
	status=$$?; cat build/crossings.txt; \
	$(PYTHON) benches/crossings.py build/crossings.txt doc/crossings.rst; exit $$status

# ctrl around the model in Verilator and Icarus, and the Icarus reset test
logic:
	$(PYTHON) benches/logic.py

# The project's own LU.b and wide-metal spacing check on the comparator layout
rules: layout
	$(PYTHON) layout/rules.py build/gds/comparator.gds comparator

# The model against one transistor conversion at 30 and 90% of full scale, inputs that no CI
# bench uses, at typical on the extracted comparator (written to build/model_check.txt)
model-check: setup rtl layout
	signoff sim $(OUTSIDE) model_check --corner typical --out build/model_check > build/model_check.txt 2>&1; \
	status=$$?; cat build/model_check.txt; exit $$status

# The offset after auto-zero over 30 mismatch samples drawn with a seed that CI does not use, at
# typical and fast_hot on the extracted comparator, written to doc/offset_spread.rst with any failure
SPREAD_SEED = 7
offset-spread: setup rtl layout
	@rm -rf build/offset_spread
	revision=$$(git describe --always --dirty); \
	signoff sim $(CONFIG) offset --corner typical,fast_hot --samples 30 --seed $(SPREAD_SEED) --out build/offset_spread \
		> build/offset_spread.txt 2>&1; status=$$?; cat build/offset_spread.txt; \
	$(PYTHON) benches/offset_spread.py build/offset_spread build/offset_spread.txt 30 $(SPREAD_SEED) $$revision \
		doc/offset_spread.rst && exit $$status

# The datasheet's plots in doc/plots: benches model and ramp at the three corners, then the plots
plots: setup rtl layout doc/plots/comparator_layout.png
	$(PYTHON) -m pip install -q -r benches/plots-requirements.txt
	signoff sim $(OUTSIDE) model ramp --corner typical,slow_cold,fast_hot --out build/plots > build/plots.txt 2>&1; \
	status=$$?; cat build/plots.txt; test $$status = 0
	$(PYTHON) benches/datasheet_plots.py build/plots build/plots.txt doc/plots

# Gate and T-switch currents on the held top plates, fast_hot (no row, not in CI)
droop-currents:
	signoff sim $(OUTSIDE) droop_currents --corner fast_hot

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first one fails.
signoff: rtl layout
	signoff run $(CONFIG); first=$$?; signoff run signoff/comparator.toml; exit $$(( first || $$? ))

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: setup rtl layout rules pytest pending signoff

# rtl begin
RTL_SOURCES = rtl/ctrl.sv rtl/ctrl_cosim.sv
MODEL_SOURCES = rtl/ctrl.sv rtl/model.sv benches/model_sweep.sv

.PHONY: rtl
rtl: build/rtl/ctrl.vvp build/rtl/model_sweep/model_sweep
	verilator --lint-only -Wall --top-module ctrl_cosim $(RTL_SOURCES)

# The model reacts to rrst at once, where ctrl registers it, and the sweep leaves the high
# bits of its trim plusarg unread; Verilator would stop on either.
build/rtl/model_sweep/model_sweep: $(MODEL_SOURCES)
	verilator --binary --timing -Wall -Wno-SYNCASYNCNET -Wno-UNUSEDSIGNAL -O2 --top-module model_sweep \
		--Mdir build/rtl/model_sweep -o model_sweep $(MODEL_SOURCES) > build/rtl/model_sweep.log 2>&1 \
		|| { cat build/rtl/model_sweep.log; exit 1; }

# Icarus only warns, so any message on its output fails the build here.
build/rtl/ctrl.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s ctrl_cosim -o $@.tmp $(RTL_SOURCES) > build/rtl/iverilog.log 2>&1 \
		|| { cat build/rtl/iverilog.log; exit 1; }
	@if [ -s build/rtl/iverilog.log ]; then cat build/rtl/iverilog.log; rm -f $@.tmp; exit 1; fi
	mv $@.tmp $@
# rtl end

# flow begin
# The control logic through ORFS on sg13g2_stdcell, into build/flow (FLOW_HOME must be set)
flow:
	$(PYTHON) flow/flow.py
# flow end

# layout begin
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.py
	mkdir -p build/gds
	klayout -zz -r layout/comparator.py -rd out=$@

# The kit's deck alone, on one thread, while drawing; signoff runs it again in full.
drc: build/gds/comparator.gds
	mkdir -p build/drc
	klayout -b -r $(KLAYOUT_PATH)/tech/drc/ihp-sg13g2.drc -rd input=$(abspath $<) -rd topcell=comparator \
		-rd report=$(abspath build/drc/comparator.lyrdb) -rd log=$(abspath build/drc/comparator.log) -rd threads=1
	@python3 -c "import sys, xml.etree.ElementTree as t; n = len(t.parse('build/drc/comparator.lyrdb').getroot().find('items')); print(n, 'DRC markers'); sys.exit(n > 0)"

doc/plots/comparator_layout.png: build/gds/comparator.gds layout/plot.py
	mkdir -p doc/plots
	klayout -zz -r layout/plot.py -rd gds=$< -rd out=$@
# layout end
