# xschem leaf cells to spice subcircuits, benches through signoff
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells layout setup test clean

all: cells layout

cells: $(NETLISTS)

# xschem comments out the top subcircuit card and its continuation lines; a leaf is used as a
# subcircuit, so restore them
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o build/xschem -N $*.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e '/^\.subckt/,/^\*\./s/^\*+/+/' -e 's/^\*\*\.ends/.ends/' \
		-e '/^\.end$$/d' build/xschem/$*.spice > $@

# the drawn ring stage, from its Magic script
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ring_stage.gds build/extracted/ring_stage_reduced.spice

build/layout/ring_stage.gds: layout/ring_stage.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > magic.log 2>&1 < /dev/null
	@! grep -i -E '^error|error parsing|can.t|failure' build/layout/magic.log
	@test -s $@

# Magic's extraction through signoff, with the couplings between quiet nets folded to ground
build/extracted/ring_stage_reduced.spice: build/layout/ring_stage.gds build/cells/ring_stage.spice layout/reduce.py
	signoff extract -D reduced= signoff/ring_stage.toml ring_stage
	python3 layout/reduce.py build/extracted/ring_stage.spice $@

# plot of the drawn stage for the datasheet
.PHONY: layout_plot
layout_plot: layout
	$(PYTHON_EXE) doc/layout.py build/layout/ring_stage.gds doc/layout.png

setup:
	python3 -m pip install --quiet --no-cache-dir -r requirements.txt

test:
	python3 -m pytest -q tests

clean:
	rm -rf build

CORNER ?= tt

.PHONY: loop bringup direct tuning pfdcp divider clk_buf startup plots flow

# the logic through the stock OpenROAD flow, as the sign-off run takes it
flow:
	signoff sim signoff/pll.toml flow

loop bringup direct tuning pfdcp divider clk_buf startup: cells layout
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# every band at the window's ends and middle with the ring gains, for the tuning plot; the tuning
# bench of the sign-off run holds the window's ends alone
.PHONY: tuning_curves
tuning_curves: cells layout
	OPAL_TUNING_CURVES=1 signoff sim signoff/pll.toml tuning --corner $(CORNER)

# datasheet plots from the last tt runs of make tuning_curves and the loop bench
plots:
	python3 doc/plots.py --tuning build/signoff/pll.sim.tuning/spec/tuning/tt/tuning.csv \
		--settle build/signoff/pll.sim.loop/spec/loop/tt/settle/wave.txt

.PHONY: model model_bands
model: cells layout
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# every band's ring curve measured, against the gains that the model bench fills in from five
model_bands: cells layout
	OPAL_MODEL_BANDS=all signoff sim signoff/pll.toml model --corner $(CORNER) --out build/model_bands

# logic: the bench around the loop model, the Icarus reset test with its synthesis check
.PHONY: logic reset

logic reset:
	signoff sim signoff/pll.toml $@ --corner tt

# the bank under mismatch, SAMPLES fixed-seed samples at CORNER
SAMPLES ?= 20

.PHONY: bank
bank: cells layout
	signoff sim signoff/pll.toml $@ --corner $(CORNER) --samples $(SAMPLES)

.PHONY: noise phase_noise

noise: cells layout
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# phase noise by source from the last noise run at CORNER
phase_noise:
	python3 doc/phase_noise.py build/signoff/pll.sim.noise/spec/noise/$(CORNER)/noise.json --corner $(CORNER)

# planted bug on a copy: with the pump disabled the loop bench must miss its phase rows at tt
PUMP_FAULT := build/pump_fault

.PHONY: pump_fault

pump_fault:
	rm -rf $(PUMP_FAULT) && mkdir -p $(PUMP_FAULT)
	git ls-files -z | xargs -0 cp --parents -t $(PUMP_FAULT)
	patch -d $(PUMP_FAULT) -p1 < tests/faults/pump_disabled.patch
	$(MAKE) -C $(PUMP_FAULT) cells layout
	-cd $(PUMP_FAULT) && signoff sim signoff/pll.toml loop --corner tt > loop.out 2>&1
	cat $(PUMP_FAULT)/loop.out
	python3 tests/faults/missed_rows.py $(PUMP_FAULT)/loop.out lock_phase_end lock_phase_slope

# once, outside CI: the shortest bench of each block at the crossings, without mismatch samples
CROSSINGS := slow_cold fast_hot_low slow_low_rc fast_high_rc slow_low_rc_cold fast_high_rc_hot
CROSSING_BENCHES ?= divider clk_buf startup pfdcp tuning bank model

.PHONY: crossings

crossings: cells layout
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/pll.crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	done; done; exit $$status
