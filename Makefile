# ------------------------------------------------------------------------
# Makefile : builds, tests and signs off anklet-rfcells
# ------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MAGIC     = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS   = signoff/rfcells.toml signoff/lna.toml

LIBRARY   = layout/rules.tcl layout/rfcells.tcl
TESTCELLS = layout/cells/testcells.tcl

.PHONY: all build layout netlist cosim rtltest test ringrule signoff check clean sizing wiring wiringcheck

all: build signoff

build: layout netlist cosim

# ---------------------------------------------------------------- views
layout: build/gds/.stamp

build/gds/.stamp: $(LIBRARY) $(TESTCELLS) layout/cells/build.tcl
	rm -rf build/gds
	$(MAGIC) layout/cells/build.tcl </dev/null
	touch $@

netlist:
	tclsh netlist/testcells.tcl
	tclsh netlist/lna.tcl

# The sequencer, in the enable bench's wrapper, as a shared library for
# ngspice's d_cosim. vlnggen quits with status 0 even when Verilator
# fails, so the library is tested for.
cosim: build/cosim/sequencer_cosim.so

build/cosim/sequencer_cosim.so: benches/sequencer_cosim.v rtl/sequencer.v
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen ../../benches/sequencer_cosim.v ../../rtl/sequencer.v \
	    >vlnggen.out 2>&1 || { cat vlnggen.out; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.out; echo "cosim: $@ was not built" >&2; exit 1; }

# ---------------------------------------------------------------- studies
# Not part of build: the sizing study runs ngspice for tens of minutes and
# its outputs are committed.
sizing:
	$(PYTHON) sizing/sweeps.py
	$(PYTHON) sizing/fit_ekv.py
	$(PYTHON) sizing/mismatch.py
	$(PYTHON) sizing/reference.py
	$(PYTHON) sizing/feed.py
	$(PYTHON) sizing/fit_junction.py
	$(PYTHON) sizing/study.py
	$(PYTHON) sizing/check.py
	$(PYTHON) sizing/estimate.py
	$(PYTHON) sizing/write_params.py
	$(PYTHON) sizing/bias.py --netlist-only
	$(PYTHON) sizing/write_params.py
	tclsh netlist/lna.tcl
	$(PYTHON) sizing/opcheck.py
	$(PYTHON) sizing/report.py

# The wiring table of the transistor rows, extracted by Magic row by row
# (tens of minutes) and committed. wiringcheck extracts rows between the
# table's points and compares them with it.
wiring:
	$(MAGIC) layout/wiring_table.tcl </dev/null

wiringcheck:
	WIRING_CHECK=1 $(MAGIC) layout/wiring_table.tcl </dev/null

# ---------------------------------------------------------------- checks
# The testbench also runs under pytest (tests/test_sequencer.py).
rtltest:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/sequencer_tb rtl/sequencer.v rtl/tb/sequencer_tb.v
	vvp -n build/rtl/sequencer_tb
	iverilog -g2012 -Wall -o build/rtl/sequencer_start_tb rtl/sequencer.v rtl/tb/sequencer_start_tb.v
	vvp -n build/rtl/sequencer_start_tb

test: build
	$(PYTHON) -m pytest -q -p no:cacheprovider --junitxml=build/tests.xml tests

ringrule: layout
	$(PYTHON) rules/guard_ring.py $(patsubst %,build/gds/%.gds,$(shell tclsh layout/cells/list.tcl transistors))

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -v || status=1; \
	done; exit $$status

check: build test ringrule signoff

clean:
	rm -rf build
