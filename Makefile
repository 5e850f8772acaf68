SHELL    := /bin/bash
KIT      ?= sky130A
KITS     := $(patsubst cells/%/,%,$(wildcard cells/*/))
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
TECHFILE := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).tech
BUILD    := build/$(KIT)

# One drawing script a cell serves every kit. A kit builds the cells that
# have a schematic in its folder, which also holds its device lists.
SCRIPTS  := $(filter-out cdac_plan %_spice,$(patsubst cells/%.tcl,%,$(wildcard cells/*.tcl)))
CELLS    := $(filter $(SCRIPTS),$(patsubst cells/$(KIT)/%.spice,%,$(wildcard cells/$(KIT)/*.spice)))
NETLISTS := $(if $(CELLS),$(patsubst cells/%_spice.tcl,%,$(wildcard cells/*_spice.tcl)))
DEVICES  := cells/$(KIT)/cdac_devices.tcl

# what the cell scripts read besides the library
PLAN     := cells/cdac_plan.tcl weights/sets/g10m12.tcl weights/pkgIndex.tcl weights/sets.tcl weights/loop.tcl weights/ramp.tcl
CORE     := scripts/magic_cell.tcl lib/laccell.tcl lib/kit.tcl lib/draw.tcl lib/kits/$(KIT).tcl
ROW      := lib/row.tcl lib/mos.tcl lib/tap.tcl lib/route.tcl
ARRAY    := lib/caparray.tcl lib/unitcap.tcl lib/guardring.tcl lib/wire.tcl

.PHONY: all layouts netlists kits signoff test lef clean layout-check pdk

all: layouts

# Magic's rc file quits without a word when the tech file is missing, so the
# kit is looked for before Magic starts.
pdk:
	@test -f $(MAGICRC) -a -f $(TECHFILE) || { \
	  echo "make: no $(KIT) PDK under PDK_ROOT=$(PDK_ROOT): $(TECHFILE) or $(MAGICRC) is missing"; exit 1; }

layouts: $(CELLS:%=$(BUILD)/%.gds) netlists
	@test -n "$(CELLS)" || { echo "make: no cell schematics of kit $(KIT) under cells/$(KIT)"; exit 1; }

# A cell is built only when the driver printed its last line.
$(BUILD)/%.gds: cells/%.tcl $(CORE) | pdk
	@mkdir -p $(BUILD)
	KIT=$(KIT) CELL=$* OUT=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) scripts/magic_cell.tcl > $(BUILD)/$*.magic.log 2>&1; \
	  status=$$?; \
	  if [ $$status -ne 0 ] || ! grep -qx 'magic_cell: wrote $*' $(BUILD)/$*.magic.log; then \
	    tail -n 20 $(BUILD)/$*.magic.log; \
	    echo "make: Magic did not build $* (exit $$status, log $(BUILD)/$*.magic.log)"; \
	    rm -f $@; exit 1; \
	  fi

# each cell's own inputs; the top cell places the built sub-cells
$(BUILD)/cdac_unit.gds: lib/unitcap.tcl $(PLAN)
$(BUILD)/cdac_switch.gds: $(ROW) $(PLAN) $(DEVICES)
$(BUILD)/cdac_driver.gds: $(ROW) $(PLAN) $(DEVICES)
$(BUILD)/cdac_array.gds: $(ARRAY) $(PLAN)
$(BUILD)/cdac.gds: lib/wire.tcl $(PLAN) $(BUILD)/cdac_switch.gds $(BUILD)/cdac_driver.gds $(BUILD)/cdac_array.gds

# generated schematics, compared with the committed ones by sign-off
netlists: $(NETLISTS:%=$(BUILD)/%.spice)

$(BUILD)/cdac_array.spice: cells/cdac_array_spice.tcl lib/kit.tcl lib/kits/$(KIT).tcl lib/caparray.tcl $(PLAN)
	@mkdir -p $(BUILD)
	tclsh cells/cdac_array_spice.tcl $(KIT) $@

$(BUILD)/cdac.spice: cells/cdac_spice.tcl lib/caparray.tcl $(PLAN) \
  cells/$(KIT)/cdac_switch.spice cells/$(KIT)/cdac_driver.spice cells/$(KIT)/cdac_array.spice
	@mkdir -p $(BUILD)
	tclsh cells/cdac_spice.tcl $(KIT) $@

# committed LEF views, renewed from a fresh build
lef: layouts
	@mkdir -p lef/$(KIT)
	cp $(CELLS:%=$(BUILD)/%.lef) lef/$(KIT)/

# every kit that has cells, each in a make of its own
kits:
	@for kit in $(KITS); do $(MAKE) --no-print-directory KIT=$$kit layouts || exit 1; done

# Every configuration, each run whole, all at once: a configuration ends on a
# few long corners of the codes bench, and the other keeps the free cores
# busy meanwhile. Each output is printed whole when all have ended; the
# target fails when one fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: kits
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.out 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.out; done; \
	exit $$status

test:
	tclsh tests/all.tcl

clean:
	rm -rf build

# The array check on the drawn cdac_array. The target fails unless the check
# printed a verdict for the cell.
layout-check: $(BUILD)/cdac_array.gds scripts/layout_check.tcl lib/check.tcl $(PLAN) | pdk
	@KIT=$(KIT) CELL=cdac_array LAYOUT=$(BUILD)/cdac_array.mag PLAN=cells/cdac_plan.tcl \
	  magic -dnull -noconsole -rcfile $(MAGICRC) scripts/layout_check.tcl > $(BUILD)/layout_check.log 2>&1; \
	  status=$$?; \
	  grep '^layout check:' $(BUILD)/layout_check.log; \
	  if grep -qx 'layout check: PASS cdac_array' $(BUILD)/layout_check.log; then exit $$status; fi; \
	  if ! grep -q '^layout check: FAIL' $(BUILD)/layout_check.log; then \
	    tail -n 20 $(BUILD)/layout_check.log; \
	    echo "make: the layout check printed no verdict for cdac_array (log $(BUILD)/layout_check.log)"; \
	  fi; \
	  exit 1

# KLAYOUT LVS
# The ihp-sg13g2 kit's own KLayout deck on every cell, against a CDL view of
# its schematic. run_lvs.py exits 0 on a mismatch too, so the verdict is read
# from the deck's log by scripts/klayout_lvs.py.
PYTHON_EXE ?= python3
KLAYOUT_LVS := $(BUILD)/klayout_lvs

.PHONY: klayout-lvs

$(BUILD)/%.cdl: cells/$(KIT)/%.spice scripts/spice_cdl.tcl $(wildcard cells/$(KIT)/*.spice)
	@mkdir -p $(BUILD)
	tclsh scripts/spice_cdl.tcl $< $@

ifeq ($(KIT),ihp-sg13g2)
klayout-lvs: $(CELLS:%=$(BUILD)/%.gds) $(CELLS:%=$(BUILD)/%.cdl) scripts/klayout_lvs.py
	@test -n "$(strip $(CELLS))" || { echo "make: no $(KIT) cells to check"; exit 1; }; \
	passed=0; failed=0; \
	for cell in $(CELLS); do \
	  if $(PYTHON_EXE) scripts/klayout_lvs.py $$cell $(BUILD)/$$cell.gds $(BUILD)/$$cell.cdl $(KLAYOUT_LVS)/$$cell; then \
	    passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "klayout lvs: $$passed of $$((passed + failed)) cells match on $(KIT)"; \
	test $$failed -eq 0
else
klayout-lvs:
	@echo "make: klayout-lvs runs the KLayout LVS deck of ihp-sg13g2 only, not of KIT=$(KIT)"; exit 1
endif

# OWN RULE MEASUREMENT
# LU.b and the wide-metal spaces of ihp-sg13g2, measured by our own script
# on every cell; each cell's report is kept beside its GDS.
.PHONY: rules-check

ifeq ($(KIT),ihp-sg13g2)
rules-check: $(CELLS:%=$(BUILD)/%.gds) scripts/rules_sg13g2.py
	@test -n "$(strip $(CELLS))" || { echo "make: no $(KIT) cells to check"; exit 1; }; \
	passed=0; failed=0; \
	for cell in $(CELLS); do \
	  $(PYTHON_EXE) scripts/rules_sg13g2.py $(BUILD)/$$cell.gds > $(BUILD)/$$cell.rules.txt 2>&1; \
	  status=$$?; \
	  grep -v ': PASS, ' $(BUILD)/$$cell.rules.txt; \
	  if [ $$status -eq 0 ] && grep -qx "rules sg13g2: PASS $$cell (.*)" $(BUILD)/$$cell.rules.txt; then \
	    passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "rules check: $$passed of $$((passed + failed)) cells pass LU.b and the wide-metal spaces on $(KIT)"; \
	test $$failed -eq 0
else
rules-check:
	@echo "make: rules-check measures rules of ihp-sg13g2 only, not of KIT=$(KIT)"; exit 1
endif
