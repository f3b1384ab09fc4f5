# krisetdac: build, simulate and sign off

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/krisetdac_logic.vvp
GENERATED := benches/stimulus.spice circuits/source_array.spice circuits/trim_ladder.spice
SIM_RUN := build/signoff/krisetdac.sim.linearity/spec/linearity/tt
LAYOUT := build/layout/source_array.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic generated layout venv test sim check clean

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

# the drawn source array, from the kit's device generators in Magic
layout: $(LAYOUT)

$(LAYOUT): layout/source_array.tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	test -s $@

test: venv generated
	$(PYTHON) -m pytest -q tests

# the whole DAC at typical, and its transfer curve
sim: venv all
	signoff sim signoff/krisetdac.toml linearity --corner tt --samples 0
	$(PYTHON) -m model.plot $(SIM_RUN)/linearity.txt doc/transfer_tt.png

check: test logic layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
