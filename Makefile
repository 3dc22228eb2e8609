PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout sim test check clean

all: build/selftest.vvp

build/selftest.vvp: rtl/selftest.sv benches/selftest_cosim.sv
	mkdir -p build
	iverilog -g2012 -s selftest_cosim -o $@ $^

layout: build/layout/commutator.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@ || (tail -20 build/layout/$*.log; exit 1)

sim: all
	signoff sim signoff/bustle_delta.toml tracking --corner tt
	$(PYTHON) benches/plot_tracking.py build/signoff/bustle_delta.sim.tracking/spec/tracking/tt/tracking.txt build/tracking.png

test:
	$(PYTHON) -m pytest -q tests

check: all layout test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
