# ==============================================================================
# Makefile  mountfold build, tables and tests
# ==============================================================================

PYTHON ?= python3
BUILD  := build
PACKAGES := gdstk numpy pytest

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
.PHONY: all packages logic layout extracted pictures gmid test logic-bench flow staircase model crossings signoff clean

all: logic layout extracted

# The Python packages that the layout scripts, benches and tests import
packages: $(BUILD)/packages.stamp

$(BUILD)/packages.stamp:
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

logic: $(BUILD)/logic/mountfold_logic.vvp

$(BUILD)/logic/mountfold_logic.vvp: logic/mountfold_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s mountfold_logic_cosim -o $@ $<

# ------------------------------------------------------------------------------
# Logic through the OpenROAD flow
# ------------------------------------------------------------------------------
flow:
	bash flow/run.sh

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
LAYOUTS        := bootstrap capacitor_array ota ota_switches unit_switches mdac
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: $(LAYOUTS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/primitives.py circuits/%.spice | packages
	$(PYTHON) $< $@

# The MDAC places its children's GDS, read from beside its own
MDAC_CHILDREN := capacitor_array ota ota_switches unit_switches bootstrap
$(BUILD)/gds/mdac.gds: $(MDAC_CHILDREN:%=$(BUILD)/gds/%.gds) $(MDAC_CHILDREN:%=layout/%.py)

# The MDAC's extraction for the stage benches, its parallel fingers merged
extracted: $(BUILD)/extracted/mdac_merged.spice

$(BUILD)/extracted/mdac_merged.spice: $(BUILD)/gds/mdac.gds layout/merged.py $(wildcard circuits/*.spice)
	signoff extract signoff/mdac.toml mdac
	$(PYTHON) layout/merged.py $(BUILD)/extracted/mdac.spice $@

pictures: $(LAYOUTS:%=doc/%.png)

doc/%.png: $(BUILD)/gds/%.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

# The MDAC and the unit switches are four and five times as tall as they are
# wide, so their pictures are drawn narrower
doc/mdac.png: $(BUILD)/gds/mdac.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py --width 240 $< $@

doc/unit_switches.png: $(BUILD)/gds/unit_switches.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py --width 160 $< $@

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
test: packages
	$(PYTHON) -m pytest -q tests

logic-bench:
	sh logic/tb/run.sh

staircase: logic layout extracted
	signoff sim signoff/mountfold.toml staircase --corner tt

# The error model at the three corners, each bench with its own staircase
model: logic layout extracted
	for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/mountfold.toml model --corner $$corner --out $(BUILD)/model/$$corner; \
	done

# Crossings of the ranges outside CI: slow devices hot, fast devices cold, and
# fast devices hot at the low supply, then the input at the residue's own
# common mode, the worst output_cm_mv of the staircase. Results are recorded in
# the design notes.
RESIDUE_CM ?= 0.071
crossings: logic layout extracted
	for bench in staircase wakeup; do \
	    signoff sim signoff/mountfold.toml $$bench --corner slow_cold --at temp=70 \
	        --out $(BUILD)/crossings/$$bench-ss-70; \
	    signoff sim signoff/mountfold.toml $$bench --corner fast_hot --at temp=-20 \
	        --out $(BUILD)/crossings/$$bench-ff-20; \
	    signoff sim signoff/mountfold.toml $$bench --corner fast_hot --at vdd=1.7 \
	        --out $(BUILD)/crossings/$$bench-ff-1v7; \
	done
	for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/mountfold.toml staircase --corner $$corner --at input_cm_shift=$(RESIDUE_CM) \
	        --out $(BUILD)/crossings/staircase-cm-$$corner; \
	done

signoff: logic layout extracted
	signoff run signoff/mountfold.toml

clean:
	rm -rf $(BUILD)
