# Dibtap build

PYTHON_SYSTEM ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 $(PYTHON)
SPEC ?= spec/tap.toml
BUILD ?= build
SIZING := $(BUILD)/sizing/tap.json
CELLS := sitap_group sitap_gsw sitap_half sitap_dump sitap_cross sitap_keep sitap_bias sitap_core sitap_clk sitap_logic sitap
SIZING_SOURCES := $(wildcard dibtap/sizing/*.py dibtap/equations/*.py) dibtap/devices.py dibtap/sim.py dibtap/spec.py \
	dibtap/corners.py dibtap/phases.py dibtap/sizing_file.py dibtap/render.py $(CELLS:%=templates/cells/%.spice.j2)

.PHONY: tap setup sizing netlists decks cascodes predict bias clock logic benches code-forms bench-cpu settings-study breakdown layout hold drawn-unit test signoff check clean

tap: cascodes predict bias clock logic benches hold

# Set up the environment
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Size from the specification
sizing: $(SIZING)

$(SIZING): $(SPEC) signoff/sitap.limits.toml $(SIZING_SOURCES) | setup
	$(RUN) -m dibtap.sizing $(SPEC) $(BUILD)

# Render the cell netlists
netlists: $(CELLS:%=$(BUILD)/netlist/%.spice)

$(CELLS:%=$(BUILD)/netlist/%.spice) &: $(SIZING) $(CELLS:%=templates/cells/%.spice.j2) dibtap/render.py
	$(RUN) -m dibtap.render $(SIZING) $(BUILD)/netlist

# Write the benches that signoff runs
decks: netlists
	$(RUN) -m dibtap.benches $(SPEC) $(SIZING) $(BUILD) --write

# Check the cascodes in saturation at every corner
cascodes: netlists
	$(RUN) -m dibtap.cascodes $(SPEC) $(SIZING) $(BUILD)

# Hold the relations' predictions against ngspice at every corner
predict: netlists
	$(RUN) -m dibtap.predict $(SPEC) $(SIZING) $(BUILD)

# Check the bias cell at every corner
bias: netlists
	$(RUN) -m dibtap.bias $(SPEC) $(SIZING) $(BUILD)

# Check the clock generator and the code logic at every corner
clock: netlists
	$(RUN) -m dibtap.clock $(SPEC) $(SIZING) $(BUILD)

logic: netlists
	$(RUN) -m dibtap.logic $(SPEC) $(SIZING) $(BUILD)

# Write the tap's benches, then check J_AB at every corner and a long hold
benches: netlists
	$(RUN) -m dibtap.benches $(SPEC) $(SIZING) $(BUILD)

# Hold the code bench against its two long forms on one mismatch sample, outside CI
code-forms: decks
	$(RUN) -m dibtap.benches $(SPEC) $(SIZING) $(BUILD) --code-forms 2

# Table the CPU of every bench at tt, outside CI
bench-cpu: decks
	$(RUN) -m dibtap.study $(SPEC) $(SIZING) $(BUILD) cpu

# Study the bench settings at tt and at each row's worst corner, outside CI
settings-study: decks
	$(RUN) -m dibtap.study $(SPEC) $(SIZING) $(BUILD) settings

# Break the two-transfer error into its parts at ff_cold and tt, outside CI
breakdown: decks
	$(RUN) -m dibtap.breakdown $(SPEC) $(SIZING) $(BUILD)

# Draw the layouts
layout: netlists | setup
	$(RUN) -m dibtap.layout $(SIZING) $(BUILD)

# Extract the memory group and run its hold bench
hold: layout
	signoff extract signoff/sitap.toml sitap_group
	$(RUN) -m dibtap.hold $(SPEC) $(SIZING) $(BUILD)

# Run the delay line with the extracted memory group in every unit of both halves, outside CI
drawn-unit: decks layout
	signoff extract signoff/sitap.toml sitap_group
	$(RUN) -m dibtap.drawn_unit $(SPEC) $(SIZING) $(BUILD)

# Run the tests and the sign-off
test: tap
	$(RUN) -m pytest

signoff: tap
	signoff run signoff/sitap.toml
	$(RUN) -m dibtap.benches --judge $(BUILD)/signoff/sitap/spec/values.csv $(SPEC) $(SIZING) $(BUILD)/bias/report.json

check: test signoff

clean:
	rm -rf $(BUILD)
