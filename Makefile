SHELL    := /bin/bash
KIT      ?= sky130A
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
TECHFILE := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).tech
BUILD    := build/$(KIT)
CELLS    := cdac_unit cdac_switch cdac_driver cdac_array cdac
NETLISTS := cdac_array cdac
LIB      := $(wildcard lib/*.tcl) lib/kits/$(KIT).tcl

.PHONY: all layouts netlists signoff test lef clean layout-check pdk

all: layouts

# Magic's rc file quits without a word when the tech file is missing, so the
# kit is looked for before Magic starts.
pdk:
	@test -f $(MAGICRC) -a -f $(TECHFILE) || { \
	  echo "make: no $(KIT) PDK under PDK_ROOT=$(PDK_ROOT): $(TECHFILE) or $(MAGICRC) is missing"; exit 1; }

layouts: $(CELLS:%=$(BUILD)/%.gds) netlists

# A cell is built only when the driver printed its last line.
$(BUILD)/%.gds: cells/$(KIT)/%.tcl cells/cdac_plan.tcl weights/sets/g10m12.tcl $(LIB) scripts/magic_cell.tcl | pdk
	@mkdir -p $(BUILD)
	KIT=$(KIT) CELL=$* OUT=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) scripts/magic_cell.tcl > $(BUILD)/$*.magic.log 2>&1; \
	  status=$$?; \
	  if [ $$status -ne 0 ] || ! grep -qx 'magic_cell: wrote $*' $(BUILD)/$*.magic.log; then \
	    tail -n 20 $(BUILD)/$*.magic.log; \
	    echo "make: Magic did not build $* (exit $$status, log $(BUILD)/$*.magic.log)"; \
	    rm -f $@; exit 1; \
	  fi

# the top cell places the built sub-cells
$(BUILD)/cdac.gds: $(BUILD)/cdac_switch.gds $(BUILD)/cdac_driver.gds $(BUILD)/cdac_array.gds

# generated schematics, compared with the committed ones by sign-off
netlists: $(NETLISTS:%=$(BUILD)/%.spice)

$(BUILD)/cdac_array.spice: cells/$(KIT)/cdac_array_spice.tcl cells/cdac_plan.tcl weights/sets/g10m12.tcl lib/caparray.tcl
	@mkdir -p $(BUILD)
	tclsh cells/$(KIT)/cdac_array_spice.tcl $@

$(BUILD)/cdac.spice: cells/$(KIT)/cdac_spice.tcl cells/cdac_plan.tcl weights/sets/g10m12.tcl lib/caparray.tcl \
  cells/$(KIT)/cdac_switch.spice cells/$(KIT)/cdac_driver.spice cells/$(KIT)/cdac_array.spice
	@mkdir -p $(BUILD)
	tclsh cells/$(KIT)/cdac_spice.tcl $@

# committed LEF views, renewed from a fresh build
lef: layouts
	@mkdir -p lef/$(KIT)
	cp $(CELLS:%=$(BUILD)/%.lef) lef/$(KIT)/

# every configuration, each run whole; the target fails when one fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: pdk layouts
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test:
	tclsh tests/all.tcl

clean:
	rm -rf build

# The array check on the drawn cdac_array. The target fails unless the check
# printed a verdict for the cell.
layout-check: $(BUILD)/cdac_array.gds | pdk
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
