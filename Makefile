# HAARFA: simulation at typical, the project's own tests, and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
BLOCKS := haarfa_bias haarfa_gain haarfa_input haarfa_fold haarfa_out haarfa_cmfb
LAYOUTS := $(BLOCKS:%=build/layout/%.gds) build/layout/haarfa.gds
NETLISTS := $(BLOCKS:%=build/netlists/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := step dc loops startup noise supply cm_step swing mode

.PHONY: all typical test unit layout netlists pictures plots signoff crossings review model-fault model-cases clean

all: typical

# every bench once at tt, without the mismatch samples
# the exit status is the simulation's, so a missed row still fails after the table is printed
typical: netlists
	@$(SIGNOFF) sim signoff/haarfa.toml $(BENCHES) --corner tt --samples 0; status=$$?; \
	cat build/signoff/haarfa.sim.$(subst $(eval) ,+,$(BENCHES))/spec/table.md; exit $$status

# the six corner crossings that the ranges allow, in both gains, outside CI; results go by hand into doc/crossings.md
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_low_rlow,ff_hot_high_rhigh,sf_cold_low,fs_hot_low
CROSSING_BENCHES := step dc loops startup cm_step swing mode

crossings: netlists
	@$(SIGNOFF) sim signoff/crossings/haarfa_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0; status=$$?; \
	cat build/signoff/haarfa_crossings.sim.$(subst $(eval) ,+,$(CROSSING_BENCHES))/spec/table.md; exit $$status

# review runs of the design review, outside CI: the pair-gate pole with the pair's operating point (schematic),
# the gain network's resistors for the datasheet's gain-error budget, the dc samples with mismatch on the
# sinks and their resistors only, the slew boost's and the tail steering's idle currents with the gate CM
# error against CTL (schematic, source CM down to -0.1 VDD, both gains, the corners and the hot crossings),
# and source-CM steps of a tenth, a quarter and half of VDD
review: netlists
	$(SIGNOFF) sim signoff/crossings/haarfa_crossings.toml gate_pole --corner tt,slow_cold,fast_hot --schematic --samples 0
	$(SIGNOFF) sim signoff/crossings/haarfa_crossings.toml gain_network --corner tt,slow_cold,fast_hot --schematic --samples 0
	$(PYTHON) review/sink_mismatch.py
	$(SIGNOFF) sim signoff/crossings/haarfa_crossings.toml boost_idle --corner tt,slow_cold,fast_hot,ff_hot_low,fs_hot_low,ff_hot_high_rhigh --schematic --samples 0 --at cm=-0.1,-0.05,0,0.5,1 --at g4=0,1
	$(SIGNOFF) sim signoff/haarfa.toml cm_step --corner tt,slow_cold,fast_hot --samples 0 --at cm_high=0.1,0.25,0.5

# the model bench on a copy of the tree with the planted halved-Cc fault, outside CI; its figures go by hand
# into the README beside the product's. The simulation must miss pm_dm, so its failure is this target's success.
FAULT_COPY := build/fault/halved_cc
model-fault:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 -i tests/faults/halved_cc.patch && $(MAKE) netlists
	cd $(FAULT_COPY) && if $(SIGNOFF) sim signoff/haarfa.toml model loops --corner tt --samples 0; then \
		echo "pm_dm still met with the fault in place" >&2; exit 1; fi

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the model's parameters at tt and at ff, 105 C, 1.08 V on half the CM grid, for the model's own tests in
# tests/cases; remade by hand when the circuit or the parameter file changes
MODEL_CASES := build/signoff/model-cases
model-cases: netlists
	$(SIGNOFF) sim signoff/crossings/haarfa_crossings.toml model --corner tt,ff_hot_low --samples 0 --at grid=2 --out $(MODEL_CASES)
	for corner in tt ff_hot_low; do cp $(MODEL_CASES)/spec/model/$${corner}_grid_*/haarfa_params.txt tests/cases/model_$$corner.txt; done

# the drawn blocks and the top cell, from their klayout.db scripts
layout: $(LAYOUTS) build/spice/haarfa.spice

# the kit's PCell library writes its own code files as it runs, so two scripts at once, in this tree or in
# a fault copy beside it, broke each other; one lock for the machine serialises them
PCELL_LOCK := flock $(or $(TMPDIR),/tmp)/haarfa-sg13g2-pcells.lock

build/layout/%.gds: layout/%.py layout/draw.py
	$(PCELL_LOCK) $(KLAYOUT_PYTHON) $< $@

build/layout/haarfa.gds: layout/haarfa.py layout/draw.py $(BLOCKS:%=build/layout/%.gds)
	$(PCELL_LOCK) $(KLAYOUT_PYTHON) $< $@

# each block's extraction with its fingers merged back into whole devices, which the amplifier's rows simulate
netlists: layout $(NETLISTS)

build/netlists/%.spice: build/layout/%.gds layout/merge.py
	$(SIGNOFF) extract signoff/blocks/extract.toml $*
	mkdir -p $(@D)
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# the top cell's schematic for its LVS, without the estimated wire loads that its drawn wires replace
build/spice/haarfa.spice: spice/haarfa.spice
	mkdir -p $(@D)
	sed -e '/^\* wire loads between the blocks/,/^\.ends/{/^\.ends/!d}' -e 's|^\.include |.include ../../spice/|' $< > $@

# the committed pictures, remade by hand after a layout change
pictures: $(LAYOUTS)
	@for gds in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/png.py $$gds layout/$$(basename $$gds .gds).png; done

# the datasheet's plots from the runs of the last make test, with matplotlib in a venv of their own
plots:
	test -x build/venv/bin/python || ($(PYTHON) -m venv build/venv && build/venv/bin/pip install -q matplotlib numpy)
	build/venv/bin/python doc/plots.py

signoff: netlists
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
