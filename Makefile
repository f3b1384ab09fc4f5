# krisetdac: build, simulate and sign off

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/krisetdac_logic.vvp
GENERATED := benches/stimulus.spice circuits/source_array.spice circuits/trim_ladder.spice
SIM_RUN := build/signoff/krisetdac.sim.linearity/spec/linearity/tt
LAYOUT := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic generated layout flow venv test sim check datasheet crossed yield clean

all: logic generated layout

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# the logic's RTL as Icarus loads it into ngspice's d_cosim
logic: $(LOGIC)

$(LOGIC): rtl/krisetdac_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

generated: $(GENERATED)

benches/stimulus.spice: benches/stimulus.py
	python3 $<

circuits/source_array.spice: circuits/source_array.py
	python3 $<

circuits/trim_ladder.spice: circuits/trim_ladder.py
	python3 $<

# the drawn blocks, from the kit's device generators in Magic; each runs in a folder of
# its own, because Magic would load another run's or a stale copy's cells of the same name
layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* $@ && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	test -s build/layout/$*/$*.gds && mv build/layout/$*/$*.gds $@

# the logic through the OpenROAD flow, and the picture of its routed layout
flow:
	python3 flow/run.py
	$${PYTHON_EXE:-python3} flow/layout_picture.py

test: venv generated
	$(PYTHON) -m pytest -q tests

# the whole DAC at typical, and its transfer curve
sim: venv all
	signoff sim signoff/krisetdac.toml linearity --corner tt --samples 0
	$(PYTHON) -m analysis.plot $(SIM_RUN)/linearity.txt build/transfer_tt.png

check: test logic layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# The datasheet's curves (doc/*.png) and doc/characteristics.rst, from the last sign-off.
# The folder must hold a whole `signoff run signoff/krisetdac.toml` (as `make check` leaves
# it): a row that the run lacks is printed as missing, and a bench it lacks is not drawn.
DATASHEET_RUN := build/signoff/krisetdac

datasheet: venv
	$(PYTHON) -m analysis.datasheet $(DATASHEET_RUN) $(if $(DATASHEET_NAME),--name "$(DATASHEET_NAME)")

# Crossed corners, outside CI: each block's shortest bench at every crossing (startup
# for the ready detector and the output hold), then the whole DAC at the two crossings
# that left the least margin. Each bench runs its corners in turn, so that it keeps one
# run folder, and the benches in parallel.
CROSSED := crossed/krisetdac.toml
CROSSED_CORNERS := ss_hot ff_cold sf_cold sf_hot fs_cold fs_hot ss_low_res ff_high_res
CROSSED_BLOCKS := bias_loop buffer_loop testmode trim_steps startup supply_rejection
CROSSED_WHOLE := linearity gain settling
CROSSED_WORST := ss_hot ff_cold

crossed: test logic layout
	rm -rf build/crossed && mkdir -p build/crossed
	$(MAKE) -k -j6 $(addprefix build/crossed/,$(addsuffix .log,$(CROSSED_BLOCKS) gate_load)); \
	$(MAKE) -k -j4 $(addprefix build/crossed/whole_,$(addsuffix .log,$(CROSSED_WHOLE))); \
	grep -h -E "^[a-z_]+ [a-z_]+: |^row |rror" build/crossed/*.log

build/crossed/gate_load.log:
	for corner in $(CROSSED_CORNERS); do \
	  signoff sim crossed/source_array.toml gate_load --corner $$corner >> $@ 2>&1 || echo "error: gate_load $$corner" >> $@; done

build/crossed/%.log:
	for corner in $(CROSSED_CORNERS); do \
	  signoff sim $(CROSSED) $* --corner $$corner --samples 0 >> $@ 2>&1 || echo "error: $* $$corner" >> $@; done

build/crossed/whole_%.log:
	for corner in $(CROSSED_WORST); do \
	  signoff sim $(CROSSED) $* --corner $$corner --samples 0 >> $@ 2>&1 || echo "error: $* $$corner" >> $@; done

# Yield over mismatch, outside CI: block Monte Carlo at tt over fixed seeds (unit cell,
# resistor unit, buffer offset), then 1000 dies drawn by the model from their spreads.
# The record and its histograms are committed.
YIELD := yield/krisetdac.toml
YIELD_BENCHES := unit_cell resistor_unit buffer_offset
YIELD_SEEDS := 100
YIELD_JOBS := 4

yield: test
	rm -rf build/yield && mkdir -p build/yield
	signoff sim $(YIELD) $(YIELD_BENCHES) --corner tt --samples $(YIELD_SEEDS) -j $(YIELD_JOBS) \
	  --out build/yield/blocks > build/yield/blocks.log 2>&1; status=$$?; cat build/yield/blocks.log; exit $$status
	$(PYTHON) -m analysis.blocks collect build/yield/blocks build/yield/spreads.json
	$(PYTHON) -m analysis.yield_record build/yield/spreads.json doc/yield.rst doc/yield.png

clean:
	rm -rf build
