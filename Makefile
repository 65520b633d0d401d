# ==============================================================================
# Makefile  mountfold build, tables and tests
# ==============================================================================

PYTHON ?= python3
BUILD  := build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
.PHONY: all logic layout pictures gmid test staircase signoff clean

all: logic layout

logic: $(BUILD)/logic/mountfold_logic.vvp

$(BUILD)/logic/mountfold_logic.vvp: logic/mountfold_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s mountfold_logic_cosim -o $@ $<

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
LAYOUTS        := capacitor_array ota
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: $(LAYOUTS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py
	$(PYTHON) $< $@

pictures: $(LAYOUTS:%=doc/%.png)

doc/%.png: $(BUILD)/gds/%.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

# ------------------------------------------------------------------------------
# Design tables
# ------------------------------------------------------------------------------
gmid:
	$(PYTHON) tables/gmid.py tt
	$(PYTHON) tables/gmid.py ss
	$(PYTHON) tables/gmid.py ff

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

staircase: logic
	signoff sim signoff/mountfold.toml staircase --corner tt

signoff: logic
	signoff run signoff/mountfold.toml

clean:
	rm -rf $(BUILD)
