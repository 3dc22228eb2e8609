CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python

# The benches' post scripts call python3, so the project's environment comes first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all layout layout-plot sim test logic check crossed power-map flow model-sweep offset-budget window-samples delay-budget clean

all: build/selftest.vvp

build/selftest.vvp: rtl/selftest.sv benches/selftest_cosim.sv
	mkdir -p build
	iverilog -g2012 -s selftest_cosim -o $@ $^

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

layout: build/layout/commutator.gds build/layout/comparator.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@ || (tail -20 build/layout/$*.log; exit 1)

# Pictures of the drawn cells for the datasheet, with the Python that has the klayout module
layout-plot: build/layout/commutator.gds build/layout/comparator.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/commutator.gds doc/commutator_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/comparator.gds doc/comparator_layout.png

# A missed row still gives its plot; make check gives the verdict.
sim: all layout $(VENV)/installed
	signoff sim signoff/bustle_delta.toml tracking --corner tt || echo "make sim: a row is missed or the run failed at tt, see above"
	$(PYTHON) benches/plot_tracking.py build/signoff/bustle_delta.sim.tracking/spec/tracking/tt/tracking.txt build/tracking.png

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# Controller's testbench and reset tests alone, into build/logic
logic:
	python3 benches/logic.py

check: all layout test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Crossed corners, outside CI
crossed: all layout $(VENV)/installed
	signoff run signoff/crossed/corners.toml

# Supply current of each block at tt under the tracking stimulus, outside CI
power-map: all layout $(VENV)/installed
	signoff sim signoff/power/map.toml power_map --corner tt

# Controller through the OpenROAD flow, into build/flow
flow:
	python3 flow/selftest_flow.py

# Model sweeps at tt, outside CI: the model bench measures the parameters, then the model alone runs
# SNDR against input level and frequency and the time step check, and rewrites the tables and plot in doc/.
model-sweep: all layout $(VENV)/installed
	signoff sim signoff/bustle_delta.toml model --corner tt
	$(PYTHON) model/sweep.py build/signoff/bustle_delta.sim.model/spec/model/tt/command.log

# Offset budget of one comparator cell file at the named corners, outside CI, on the schematic:
# make offset-budget COMPARATOR=build/candidate.spice CORNERS=tt
COMPARATOR ?= cells/comparator.spice
CORNERS ?= tt,ss_n20C_1v62
JOBS ?= 2

offset-budget: $(VENV)/installed
	signoff sim signoff/offset/budget.toml offset --corner $(CORNERS) -D comparator=$(abspath $(COMPARATOR)) -j $(JOBS) --out build/offset/budget

# Window bench over 100 mismatch samples at tt on the schematic, outside CI, then the trip statistics
# over every sample's log
SAMPLES ?= 100

window-samples: all layout $(VENV)/installed
	signoff sim signoff/bustle_delta.toml window --corner tt --schematic --samples $(SAMPLES) -j $(JOBS) --out build/offset/window \
		|| echo "make window-samples: the window row is missed or a run failed, see above"
	$(PYTHON) benches/window_stats.py build/offset/window/spec/window --first 30

clean:
	rm -rf build

# Stage delays of the comparator at ss, schematic and extracted, outside CI. A candidate cell is
# budgeted with COMPARATOR=path/to/cell.spice, and with COMPARATOR_LAYOUT=path/to/cell.gds once it is
# drawn. COMPARATOR_LAYOUT= (empty) gives the schematic column alone.
COMPARATOR_LAYOUT ?= build/layout/comparator.gds
BUDGET := signoff/budget/comparator_delay.toml
BUDGET_VARS := -D schematic=$(COMPARATOR) -D layout=$(or $(COMPARATOR_LAYOUT),build/layout/comparator.gds)
BUDGET_LOG := spec/budget/ss_n20C_1v62/command.log

delay-budget: all layout $(VENV)/installed
	signoff sim $(BUDGET) budget --corner ss_n20C_1v62 --schematic $(BUDGET_VARS) --out build/budget/schematic
ifeq ($(COMPARATOR_LAYOUT),)
	$(PYTHON) benches/delay_budget.py --schematic build/budget/schematic/$(BUDGET_LOG)
else
	signoff sim $(BUDGET) budget --corner ss_n20C_1v62 $(BUDGET_VARS) --out build/budget/extracted
	signoff extract $(BUDGET) comparator $(BUDGET_VARS) --out build/budget/extract
	$(PYTHON) benches/delay_budget.py --schematic build/budget/schematic/$(BUDGET_LOG) \
		--extracted build/budget/extracted/$(BUDGET_LOG) --netlist build/extracted/comparator.spice
endif
