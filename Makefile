DESIGN := designs/rectifier3.toml
CELL := rectifier3
BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
HOST_PYTHON ?= python3.11

VIEWS := $(BUILD)/gds/$(CELL).gds $(BUILD)/lef/$(CELL).lef $(BUILD)/spice/$(CELL).spice

.PHONY: all views test klayout-lvs check-benches check-parasitics check-model check-devices rules check-symbol veriloga check-veriloga lookup bench characterise update-views clean

all: views

# The environment is made once. Delete .venv to reinstall after requirements.txt changes.
$(VENV)/installed:
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	printf '#!/bin/sh\nexec "%s" -m alevolt "$$@"\n' "$(CURDIR)/$(PYTHON)" > $(VENV)/bin/alevolt
	chmod +x $(VENV)/bin/alevolt
	touch $@

views: $(VENV)/installed
	$(PYTHON) -m alevolt.views $(DESIGN) $(BUILD)

# The committed netlist and LEF are refreshed only on request, so that signoff's rebuilt check can catch a stale one.
update-views: views
	cp $(BUILD)/spice/$(CELL).spice netlist/$(CELL).spice
	cp $(BUILD)/lef/$(CELL).lef lef/$(CELL).lef

# The model's tests read the lookup, which is made on first use.
test: $(VENV)/installed
	@$(PYTHON) scripts/check_kit.py
	@$(MAKE) --no-print-directory lookup
	$(PYTHON) -m pytest -q tests

# The checks of build/ judge the point drawn there, which alevolt.provenance names, and draw nothing.
DRAWN = $(PYTHON) -m alevolt.provenance $(BUILD)

klayout-lvs: $(VENV)/installed
	point=$$($(DRAWN)) && $(PYTHON) scripts/klayout_lvs.py --layout $(BUILD)/gds/$(CELL).gds \
		--netlist $(BUILD)/spice/$(CELL).spice --cell $(CELL) --run-dir $(BUILD)/klayout_lvs --point "$$point"

# our own scripts of the kit's rules LU.b and wide-line spacing on the built cell; both run, and the worse
# exit code stands
rules: $(VENV)/installed
	status=0; $(PYTHON) rules/latchup.py $(BUILD)/gds/$(CELL).gds || status=$$?; \
	$(PYTHON) rules/wide_spacing.py $(BUILD)/gds/$(CELL).gds --require Metal1 Metal2 Metal3 Metal4 Metal5 \
		|| { code=$$?; [ $$code -gt $$status ] && status=$$code; }; \
	exit $$status

# the xschem symbol of the cell against its built netlist, with its testbench netlisted in batch and run once at tt
check-symbol: $(VENV)/installed
	$(DRAWN) && $(PYTHON) scripts/symbol_check.py --netlist $(BUILD)/spice/$(CELL).spice --run-dir $(BUILD)/symbol_check

# the Verilog-A model, generated from the committed characterisation of the extracted cell
veriloga: $(VENV)/installed
	$(PYTHON) -m alevolt.veriloga

# the Verilog-A model at every corner against signoff's figures and the committed transistor-level runs, after
# signoff run and check-parasitics
check-veriloga: $(VENV)/installed
	$(PYTHON) -m alevolt.veriloga --check --signoff $(BUILD)/signoff/rectifier --extracted $(BUILD)/extracted/$(CELL).spice

# in-loop estimate against Magic, net by net and in the dc bench at tt
check-parasitics: $(VENV)/installed
	point=$$($(DRAWN)) && $(PYTHON) -m alevolt check-parasitics --effect "$$point"

# time of one template evaluation with its estimate, a figure to read and not a gate
bench: lookup
	$(PYTHON) scripts/bench_template.py
	$(PYTHON) scripts/bench_cycle_model.py

# the device table of the kit's lv transistors, which the model reads; data/device_table.csv is committed
characterise: $(VENV)/installed
	$(PYTHON) -m alevolt.characterise

# the model, unfitted and fitted, against ngspice on the committed check points, two of them simulated again
check-model: lookup
	$(PYTHON) -m alevolt check-model --resimulate 2

# the lookup of the switches' channel current, made into build/lookup on first use and never committed
$(BUILD)/lookup/nmos_tt.npz: $(VENV)/installed alevolt/lookup.py
	$(PYTHON) -m alevolt.lookup

lookup: $(BUILD)/lookup/nmos_tt.npz

# the lookup against ngspice along the switching waveforms and on a device of many fingers, and the
# gates' large-signal capacitance against a hand calculation; both run, and the worse exit code stands
check-devices: lookup
	status=0; $(PYTHON) -m alevolt.devicecheck || status=$$?; \
	$(PYTHON) -m alevolt.gate_capacitance || { code=$$?; [ $$code -gt $$status ] && status=$$code; }; \
	exit $$status

# second simulations of PCE, t90 and idis, which read the figures of the last signoff run
check-benches: $(VENV)/installed
	point=$$($(DRAWN)) && $(PYTHON) -m alevolt.benchcheck --design "$$point"
	$(PYTHON) -m pytest -q -m slow --durations=0 tests

clean:
	rm -rf $(BUILD)
