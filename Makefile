# HAARFA: simulation at typical, the project's own tests, and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := step dc loops startup noise supply

.PHONY: all typical test unit signoff corners clean

all: typical

# every bench once at tt, without the mismatch samples
typical:
	$(SIGNOFF) sim signoff/haarfa.toml $(BENCHES) --corner tt --samples 0
	@cat build/signoff/haarfa.sim.$(subst $(eval) ,+,$(BENCHES))/spec/table.md

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
