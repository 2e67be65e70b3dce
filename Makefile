# humgate build and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_RUN := build/signoff/humgate.sim.gate_cycle/spec/gate_cycle/tt_027C_1v80/command.log

.PHONY: all gate_cycle test deps pytest signoff blocks clean

all: gate_cycle

# run the whole column through four gates at the typical corner and print its reads
gate_cycle:
	signoff sim signoff/humgate.toml gate_cycle --corner tt_027C_1v80
	@grep '^gate_cycle:' $(MAIN_RUN) | sed 's/^gate_cycle: //'

test: pytest signoff

# install the Python packages that the tests import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# sign off every configuration; only SIGNOFF PASS on the last line is signed off
signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

clean:
	rm -rf build

# block testbenches at every corner, as used while sizing
blocks:
	signoff run bench/blocks/blocks.toml --only spec
