PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check clean

all: build/selftest.vvp

build/selftest.vvp: rtl/selftest.sv benches/selftest_cosim.sv
	mkdir -p build
	iverilog -g2012 -s selftest_cosim -o $@ $^

sim: all
	signoff sim signoff/bustle_delta.toml tracking --corner tt
	$(PYTHON) benches/plot_tracking.py build/signoff/bustle_delta.sim.tracking/spec/tracking/tt/tracking.txt build/tracking.png

test:
	$(PYTHON) -m pytest -q tests

check: all test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
