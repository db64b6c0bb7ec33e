# boxsizer build

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

BUILD := build/pcf_ota
DESIGN := designs/pcf_ota
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all schematic netlist layout signoff test clean

all: netlist layout

# schematic from the sizing file
schematic: $(DESIGN)/pcf_ota.sch

$(DESIGN)/pcf_ota.sch: $(DESIGN)/sizing.toml boxsizer/schematic.py boxsizer/topology.py boxsizer/sizing.py
	$(PYTHON) -m boxsizer.cli schematic $(DESIGN)/sizing.toml -o $@

# netlist of the schematic as the subcircuit pcf_ota
netlist: $(BUILD)/pcf_ota.spice

# Pin the kit for this rule, because a PDK variable left in the environment
# by another flow would otherwise select that kit's xschemrc.
$(BUILD)/pcf_ota.spice: PDK := ihp-sg13g2
$(BUILD)/pcf_ota.spice: XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Create the user folder first, because xschem can exit 1 without a netlist
# when HOME has no .xschem. It can also exit 0 without writing a netlist or
# with symbols missing, so the file is checked afterwards. top_is_subckt
# writes the top level as a .subckt in the pin order of pcf_ota.sym.
$(BUILD)/pcf_ota.spice: $(DESIGN)/pcf_ota.sch $(DESIGN)/pcf_ota.sym
	mkdir -p $(BUILD) $$HOME/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(BUILD)) -N pcf_ota.spice $(DESIGN)/pcf_ota.sch < /dev/null > $(BUILD)/netlist.log 2>&1 || { tail -n 30 $(BUILD)/netlist.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt pcf_ota ' $@ || { echo "netlist: xschem wrote no .subckt pcf_ota into $@"; tail -n 30 $(BUILD)/netlist.log; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; echo "netlist: symbols missing in $@"; rm -f $@; exit 1; }
	@echo "netlist: wrote $@"

# layout
layout: $(BUILD)/pcf_ota.gds

$(BUILD)/sizing.tcl: $(DESIGN)/sizing.toml boxsizer/layout.py boxsizer/sizing.py
	$(PYTHON) -m boxsizer.cli layout-tcl $(DESIGN)/sizing.toml -o $@

$(BUILD)/pcf_ota.gds: $(BUILD)/sizing.tcl $(DESIGN)/layout.tcl
	cd $(BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$(DESIGN)/layout.tcl < /dev/null > layout.log 2>&1 || { tail -n 30 layout.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@"; tail -n 30 $(BUILD)/layout.log; exit 1; }

signoff: netlist layout
	signoff run signoff/pcf_ota.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
