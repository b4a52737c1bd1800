PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest layout signoff decks tables layout-plot crossings stress-sweep wireload output-sweep noise sensitivity datasheet

# MAIN BENCH
sim: layout
	signoff sim signoff/prescaler.toml div24 --corner tt

# TESTS
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# GNU time reports signoff's CPU time with that of every simulation it waited for.
signoff:
	@for config in $(CONFIGS); do \
	    /usr/bin/time -f "signoff run $$config took %e s of wall time and %U s user + %S s system CPU time" \
	        signoff run $$config || exit $$?; \
	done

# DRAWN CORE
# The kit's PCells draw the resistors and caps into build/gds/devices.gds, then the gdstk
# script places them with the kit's npn13G2 and ptap1 cells and draws every wire.
layout:
	$(PYTHON) layout/devices.py
	$(PYTHON) layout/divcore.py

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/divcore.gds doc/layout.png

# RECORDED RUNS, outside CI
crossings: layout
	$(PYTHON) tools/crossings.py

stress-sweep: layout
	$(PYTHON) tools/stress_sweep.py

K ?= 1 1.5 2
wireload: layout
	$(PYTHON) tools/wireload.py $(K)

output-sweep: layout
	$(PYTHON) tools/output_sweep.py

noise: layout
	$(PYTHON) tools/noise_estimate.py

sensitivity: layout
	$(PYTHON) tools/sensitivity_record.py

# GENERATED FILES
decks:
	$(PYTHON) benches/make_decks.py

tables:
	$(PYTHON) tools/devtables.py

# Plots from the recorded CSV files in doc/data/ alone; PLOTS=output makes just that one.
PLOTS ?=
datasheet:
	$(PYTHON) tools/datasheet_plots.py $(PLOTS)
