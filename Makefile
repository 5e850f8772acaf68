SHELL    := /bin/bash
KIT      ?= sky130A
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
BUILD    := build/$(KIT)
CELLS    := cdac_unit cdac_switch cdac_array
LIB      := $(wildcard lib/*.tcl) lib/kits/$(KIT).tcl

.PHONY: all layouts signoff test lef clean layout-check

all: layouts

layouts: $(CELLS:%=$(BUILD)/%.gds)

$(BUILD)/%.gds: cells/$(KIT)/%.tcl cells/cdac_plan.tcl weights/sets/g10m12.tcl $(LIB) scripts/magic_cell.tcl
	@mkdir -p $(BUILD)
	KIT=$(KIT) CELL=$* OUT=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) scripts/magic_cell.tcl > $(BUILD)/$*.magic.log 2>&1 \
	  || { cat $(BUILD)/$*.magic.log; exit 1; }
	@test -s $@

# committed LEF views, renewed from a fresh build
lef: layouts
	@mkdir -p lef/$(KIT)
	cp $(CELLS:%=$(BUILD)/%.lef) lef/$(KIT)/

# every configuration, each run whole; the target fails when one fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layouts
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test:
	tclsh tests/all.tcl

clean:
	rm -rf build

# the array check on the drawn cdac_array
layout-check: $(BUILD)/cdac_array.gds
	KIT=$(KIT) CELL=cdac_array LAYOUT=$(BUILD)/cdac_array.mag magic -dnull -noconsole -rcfile $(MAGICRC) scripts/layout_check.tcl 2>&1 \
	  | grep '^layout check:' ; exit $${PIPESTATUS[0]}
