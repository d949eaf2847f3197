# agave-ramp build, benches and checks
CONFIG = signoff/agave_ramp.toml
PYTHON ?= python3

.PHONY: all setup conversion droop-currents test pytest signoff pending
all: rtl

# Python packages that the benches and tests use (.ci/run installs the Debian ones)
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# One conversion at the typical corner, its codes printed
conversion: setup rtl
	signoff sim $(CONFIG) converter --corner typical

# Gate and T-switch currents on the held top plates, fast_hot (no row, not in CI)
droop-currents:
	signoff sim benches/diagnostics.toml droop_currents --corner fast_hot

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: setup rtl pytest pending signoff

# rtl begin
RTL_SOURCES = rtl/ctrl.sv rtl/ctrl_cosim.sv

.PHONY: rtl
rtl: build/rtl/ctrl.vvp
	verilator --lint-only -Wall --top-module ctrl_cosim $(RTL_SOURCES)

# Icarus only warns, so any message on its output fails the build here.
build/rtl/ctrl.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s ctrl_cosim -o $@.tmp $(RTL_SOURCES) > build/rtl/iverilog.log 2>&1 \
		|| { cat build/rtl/iverilog.log; exit 1; }
	@if [ -s build/rtl/iverilog.log ]; then cat build/rtl/iverilog.log; rm -f $@.tmp; exit 1; fi
	mv $@.tmp $@
# rtl end
