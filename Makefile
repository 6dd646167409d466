# xschem leaf cells to spice subcircuits, benches through signoff
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells setup test clean

all: cells

cells: $(NETLISTS)

# xschem comments out the top subcircuit card; a leaf is used as a subcircuit, so restore it
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o build/xschem -N $*.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/xschem/$*.spice > $@

setup:
	python3 -m pip install --quiet --no-cache-dir -r requirements.txt

test:
	python3 -m pytest -q tests

clean:
	rm -rf build

CORNER ?= tt

.PHONY: loop bringup direct tuning pfdcp divider clk_buf startup plots

loop bringup direct tuning pfdcp divider clk_buf startup: cells
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# datasheet plots from the last tt runs of the tuning and loop benches
plots:
	python3 doc/plots.py --tuning build/signoff/pll.sim.tuning/spec/tuning/tt/tuning.csv \
		--settle build/signoff/pll.sim.loop/spec/loop/tt/settle/wave.txt

# once, outside CI: the shortest bench of each block at the crossings, without mismatch samples
CROSSINGS := slow_cold fast_hot_low slow_low_rc fast_high_rc
CROSSING_BENCHES ?= divider clk_buf startup pfdcp tuning

.PHONY: crossings

crossings: cells
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/pll.crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	done; done; exit $$status
