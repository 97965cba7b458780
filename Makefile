# Ambrate build: xschem netlists of the leaf cells, tests, and the long runs kept out of CI.

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test test-logic loop-typical transistor-settling logic-cases gain-spread drift power-rates crossings buffer-mismatch pump-hold-search clean layout extract layout-rules

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, and when many start
# in one second unless the undo buffer is kept in memory.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Python packages of requirements.txt, installed once for the tests and the loop bench
build/python-packages: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

test: netlist test-logic build/python-packages
	$(PYTHON) -m pytest -q tests

# Quarter-count decode of the feedback counting divider against ripple delays
RTL := $(wildcard rtl/*.sv)
test-logic: $(RTL) tests/logic/quarter_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/quarter_tb $(RTL) tests/logic/quarter_tb.sv
	vvp -n build/logic/quarter_tb | tee build/logic/quarter.log
	@grep -qx 'quarter_errors = 0' build/logic/quarter.log || { echo "quarter decode test failed"; exit 1; }

# Closed loop at typical, with the lock transient as a plot
# A missed row still leaves the plot, so signoff's verdict is printed and the plot copied.
loop-typical: netlist build/python-packages
	signoff sim signoff/ambrate.toml loop --corner typical || echo "signoff sim reported a miss or a failure at typical (above); the plot is still taken"
	@mkdir -p build/plots
	cp build/signoff/ambrate.sim.loop/spec/loop/typical/lock_transient.png build/plots/

# Whole transistor deck through the settling run at typical. The whole deck costs
# about 12 s of one core a ns, so STOP_US=0.6 gives a shorter record.
STOP_US ?= 2.5
transistor-settling: netlist
	SETTLING_STOP_US=$(STOP_US) signoff sim signoff/ambrate.toml settling_full --corner typical

# Fit files of the logic bench, taken from model bench runs at three corners, two at a
# time. The oscillator is its present extraction, so run make layout extract first
# after a change under layout/.
LOGIC_CASES_OUT ?= build/signoff/logic_cases
logic-cases: netlist
	signoff sim signoff/ambrate.toml model --corner typical,slow,fast -j 2 --out $(LOGIC_CASES_OUT) \
	  || echo "the model bench missed a row; its fit files are still checked and taken"
	$(PYTHON) benches/logic_bench.py --take typical slow fast --runs $(LOGIC_CASES_OUT)

# Loop bandwidth and peaking at fast with Kvco 28 % and the pump 5 % below the fitted
# values (design review R2), from that corner's model bench fit
gain-spread: netlist build/python-packages
	signoff sim signoff/ambrate.toml model --corner fast --out build/signoff/gain_spread || echo "model bench at fast missed a row; its fit file is still checked and taken"
	$(PYTHON) benches/gain_spread.py build/signoff/gain_spread/spec/model/fast --kvco 0.72 --icp 0.95

# Band chosen at one end of the supply and temperature range, lock voltage at the other,
# at each process corner (doc/drift.rst)
drift: netlist
	for corner in typical slow fast; do \
	  signoff sim signoff/ambrate.toml drift --corner $$corner --out build/signoff/drift_$$corner || exit 1; \
	done

# Supply power in all three modes at typical; CI's power bench runs only the two that its
# rows read.
power-rates: netlist
	POWER_ALL_RATES=1 signoff sim signoff/ambrate.toml power --corner typical --out build/signoff/power_rates

# The pump's off state through one whole band search (24 us) at slow and fast, about an
# hour of one core a corner; CI's pump_hold bench runs the first 2 us
pump-hold-search: netlist
	status=0; for corner in slow fast; do \
	  signoff sim signoff/ambrate.toml pump_hold_search --corner $$corner --samples 0 --at stop=24u --out build/signoff/pump_hold_search_$$corner || status=1; \
	done; exit $$status

# signoff draws the buffer bench's mismatch samples at typical, so the other two corners
# get their 30 samples here (about 90 minutes of one core a corner)
buffer-mismatch: netlist
	status=0; for corner in slow fast; do \
	  signoff sim signoff/ambrate.toml buffer --corner $$corner --samples 30 --out build/signoff/buffer_$$corner || status=1; \
	done; exit $$status

# Each block's own testbench at the crossings of the specification's ranges that CI does
# not run (doc/crossings.rst), about 90 minutes of one core. The oscillator is read from
# its merged extraction.
CROSSING_BENCHES := tspc bias cml_div2 tapbuf ratemux outbuf plain pump_hold pump_window vco_drawn
crossings: netlist layout extract
	status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/ambrate_crossings.toml $$bench || status=1; \
	done; exit $$status

# Oscillator core and bank drawn in Magic from the kit's generators, with its plot
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(PYTHON)
layout: layout/vco.tcl layout/extblock.py layout/plot.py
	@mkdir -p build/layout doc/plots
	rm -f build/layout/vco.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl </dev/null
	@test -s build/layout/vco.gds || { echo "magic wrote no build/layout/vco.gds"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/vco.gds
	$(PYTHON_EXE) layout/plot.py build/layout/vco.gds doc/plots/vco_layout.png

# Wide-line spacing rules of the drawn oscillator, which the kit's deck leaves unreported
layout-rules: build/layout/vco.gds layout/wide_spacing.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/wide_spacing.py build/layout/vco.gds

# The drawn oscillator's own extraction for the benches, capacitance only, with parallel
# fingers merged into one device each (run make layout first). kit_params.py adds the kit
# parameters that Magic leaves out, gives each merged device the mean junction areas of its
# fingers, and moves the capacitors of every rppd body to the resistor's two ends.
extract: build/extracted/vco_merged.spice

build/extracted/vco_merged.spice: build/layout/vco.gds build/netlist/vco.spice layout/extract.tcl layout/kit_params.py
	@mkdir -p $(@D)
	rm -f $@ build/extracted/vco_magic.spice build/extracted/vco_fingers.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null
	@test -s build/extracted/vco_magic.spice || { echo "magic wrote no build/extracted/vco_magic.spice"; exit 1; }
	@test -s build/extracted/vco_fingers.spice || { echo "magic wrote no build/extracted/vco_fingers.spice"; exit 1; }
	$(PYTHON) layout/kit_params.py build/extracted/vco_magic.spice build/extracted/vco_fingers.spice \
		build/extracted/vco.ext build/netlist/vco.spice $@

clean:
	rm -rf build
