# humgate build and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_RUN := build/signoff/humgate.sim.gate_cycle/spec/gate_cycle/tt_027C_1v80/command.log

.PHONY: all gate_cycle test deps pytest signoff blocks sensitivity crossed clean layout collection model_sweeps docdeps datasheet

all: gate_cycle

# run the whole column through four gates at the typical corner and print its reads
gate_cycle: layout
	signoff sim signoff/humgate.toml gate_cycle --corner tt_027C_1v80
	@reads="$$(grep '^gate_cycle:' $(MAIN_RUN))" && echo "$$reads" | sed 's/^gate_cycle: //'

test: pytest signoff

# install the Python packages that the tests import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# sign off every configuration; only SIGNOFF PASS on the last line is signed off
signoff: layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

clean:
	rm -rf build

# the column benches and block testbenches at the crossed corners, outside CI
crossed: layout
	signoff run bench/crossed/crossed.toml

# block testbenches at every corner, as used while sizing
blocks:
	signoff run bench/blocks/blocks.toml --only spec

# every device of the pixel moved alone by its own mismatch sigma at ss 0 C, the budget of the
# collection window's skew
sensitivity:
	signoff sim bench/blocks/blocks.toml pixel_sensitivity --corner ss_000C_1v62 --samples 0

# draw the column core in Magic and check that it wrote its GDS
layout:
	rm -f build/layout/column_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/column_core.tcl < /dev/null
	test -f build/layout/column_core.gds

# install the plotting package that the datasheet's plot scripts import
docdeps:
	$(PYTHON) -m pip install -q matplotlib

# every plot of the datasheet, each from a run made here
datasheet: model_sweeps collection doc/gate_waveforms.png doc/column_core_layout.png

# window model sweeps over code, supply and temperature at every corner, outside CI
# One signoff sim call runs all five corners, because each call empties its run folder.
MODEL_RUNS := build/signoff/humgate.sim.model/spec/model
model_sweeps: layout docdeps
	signoff sim signoff/humgate.toml model --samples 0 -j 2
	$(PYTHON) tools/model_sweeps.py $(MODEL_RUNS) doc

# photon collection against bias-edge position at every corner, drawn core and model, outside CI
collection: layout docdeps
	signoff sim bench/collection/collection.toml collection -j 3
	$(PYTHON) tools/plot_collection.py build/signoff/collection.sim.collection

# datasheet plot of one trimmed gate at tt, from the waveform run
GATE_WAVEFORMS := build/signoff/waveforms.sim.gate/spec/gate/tt_027C_1v80/gate_waveforms.csv
doc/gate_waveforms.png: layout docdeps
	signoff sim bench/waveforms/waveforms.toml gate --corner tt_027C_1v80
	$(PYTHON) tools/plot_gate.py $(GATE_WAVEFORMS) $@ --run "signoff sim bench/waveforms/waveforms.toml gate, $$(date +%F)"

# picture of the drawn core for the datasheet, from the GDS that make layout writes
doc/column_core_layout.png: layout
	$(PYTHON_EXE) tools/render_layout.py build/layout/column_core.gds $@ --size 800
