# boxsizer build

PYTHON ?= python3
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder of the process kits)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK

BUILD := build/pcf_ota
DESIGN := designs/pcf_ota
BUFFER_BUILD := build/classab_buffer
BUFFER := designs/classab_buffer
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

SOURCES := $(wildcard boxsizer/*.py boxsizer/blocks/*.py boxsizer/blocks/*/*.py)

.PHONY: all install tables tables-check size schematic views netlist layout model checks area signoff test clean

all: tables size netlist layout model

# Python packages of the project, installed once
install: build/.installed

build/.installed: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# Device tables of every corner of the specification and of the crossings that signoff adds
tables: build/tables/index.toml

build/tables/index.toml: boxsizer/tables.py boxsizer/ngspice.py signoff/pcf_ota.limits.toml signoff/pcf_ota.toml build/.installed
	$(PYTHON) -m boxsizer.cli tables signoff/pcf_ota.toml -o build/tables

# Tables against a direct operating point at every corner; make test checks tt only
tables-check: build/tables/index.toml
	BOXSIZER_ALL_CORNERS=1 $(PYTHON) -m pytest -q -s tests/test_tables_agree.py

# Smallest-area sizing from the specification and the tables. The schematic and
# layout are drawn from the committed sizing, which signoff holds to this one.
size: $(BUILD)/sizing.toml $(BUFFER_BUILD)/sizing.toml

$(BUILD)/sizing.toml: $(DESIGN)/spec.toml build/tables/index.toml $(SOURCES) signoff/pcf_ota.limits.toml signoff/pcf_ota.toml $(DESIGN)/layout.tcl
	mkdir -p $(BUILD)
	$(PYTHON) -m boxsizer.cli size $(DESIGN)/spec.toml -o $@

$(BUFFER_BUILD)/sizing.toml: $(BUFFER)/spec.toml build/tables/index.toml $(SOURCES) signoff/classab_buffer.limits.toml signoff/classab_buffer.toml
	mkdir -p $(BUFFER_BUILD)
	$(PYTHON) -m boxsizer.cli size $(BUFFER)/spec.toml -o $@

# Schematic from the sizing file, written into the build beside a copy of the
# symbol, so that signoff can compare it with the committed view, and its netlist
# as a subcircuit of the block's name. $(1) is the block, $(2) its build folder.
#
# The netlist rule pins the kit, because a PDK variable left in the environment
# by another flow would otherwise select that kit's xschemrc. It creates the user
# folder first, because xschem can exit 1 without a netlist when HOME has no
# .xschem. xschem can also exit 0 without writing a netlist or with symbols
# missing, so the file is checked afterwards. top_is_subckt writes the top level
# as a .subckt in the pin order of the block's symbol.
define block_views
$(2)/$(1).sch: designs/$(1)/sizing.toml designs/$(1)/$(1).sym $$(SOURCES) build/.installed
	mkdir -p $(2)
	$$(PYTHON) -m boxsizer.cli schematic designs/$(1)/sizing.toml -o $$@
	cp designs/$(1)/$(1).sym $(2)/$(1).sym

$(2)/$(1).spice: PDK := ihp-sg13g2
$(2)/$(1).spice: XSCHEMRC := $$(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
$(2)/$(1).spice: $(2)/$(1).sch
	mkdir -p $(2) $$$$HOME/.xschem
	rm -f $$@
	xschem -n -s -q -x --rcfile $$(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $$(abspath $(2)) -N $(1).spice $(2)/$(1).sch < /dev/null > $(2)/netlist.log 2>&1 || { tail -n 30 $(2)/netlist.log; rm -f $$@; exit 1; }
	@grep -q '^\.subckt $(1) ' $$@ || { echo "netlist: xschem wrote no .subckt $(1) into $$@"; tail -n 30 $(2)/netlist.log; rm -f $$@; exit 1; }
	@! grep -q 'IS MISSING' $$@ || { grep 'IS MISSING' $$@; echo "netlist: symbols missing in $$@"; rm -f $$@; exit 1; }
	@echo "netlist: wrote $$@"
endef

$(eval $(call block_views,pcf_ota,$(BUILD)))
$(eval $(call block_views,classab_buffer,$(BUFFER_BUILD)))

schematic: $(BUILD)/pcf_ota.sch $(BUFFER_BUILD)/classab_buffer.sch

# Renew the committed views after a change of sizing
views: $(BUILD)/sizing.toml $(BUFFER_BUILD)/sizing.toml
	cp $(BUILD)/sizing.toml $(DESIGN)/sizing.toml
	cp $(BUFFER_BUILD)/sizing.toml $(BUFFER)/sizing.toml
	$(MAKE) $(BUILD)/pcf_ota.sch $(BUILD)/pcf_ota.gds $(BUFFER_BUILD)/classab_buffer.sch
	cp $(BUILD)/pcf_ota.sch $(DESIGN)/pcf_ota.sch
	cp $(BUILD)/pcf_ota.lef $(DESIGN)/pcf_ota.lef
	$(MAKE) $(BUILD)/pcf_ota.va
	cp $(BUILD)/pcf_ota.va $(DESIGN)/pcf_ota.va
	cp $(BUFFER_BUILD)/classab_buffer.sch $(BUFFER)/classab_buffer.sch

# netlists of the schematics, each a subcircuit of its block's name
netlist: $(BUILD)/pcf_ota.spice $(BUFFER_BUILD)/classab_buffer.spice

# layout
layout: $(BUILD)/pcf_ota.gds

$(BUILD)/sizing.tcl: $(DESIGN)/sizing.toml $(SOURCES)
	$(PYTHON) -m boxsizer.cli layout-tcl $(DESIGN)/sizing.toml -o $@

$(BUILD)/pcf_ota.gds: $(BUILD)/sizing.tcl $(DESIGN)/layout.tcl
	cd $(BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$(DESIGN)/layout.tcl < /dev/null > layout.log 2>&1 || { tail -n 30 layout.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@"; tail -n 30 $(BUILD)/layout.log; exit 1; }
	@test -s $(BUILD)/pcf_ota.lef || { echo "layout: Magic wrote no LEF"; exit 1; }
	@grep layout: $(BUILD)/layout.log | tail -n 1

# Verilog-A model of the committed sizing at tt, written into the build so that
# signoff can compare it with the committed view, and its OSDI library, which
# is never committed
model: $(BUILD)/pcf_ota.osdi

$(BUILD)/pcf_ota.va: $(DESIGN)/sizing.toml $(DESIGN)/spec.toml signoff/pcf_ota.limits.toml build/tables/index.toml $(SOURCES)
	mkdir -p $(BUILD)
	$(PYTHON) -m boxsizer.cli verilog-a $(DESIGN)/sizing.toml -o $@

$(BUILD)/pcf_ota.osdi: $(BUILD)/pcf_ota.va
	$(PYTHON) -m boxsizer.cli osdi $< -o $@

# The project's own layout checks, run with the Python that has the klayout
# module. Every check runs even after one has failed, and the target then fails.
CHECKS := guard_ring lu_b wide_metal

checks: $(BUILD)/pcf_ota.gds
	@test -n "$(PYTHON_EXE)" || { echo "checks: PYTHON_EXE must name the Python that has the klayout module"; exit 1; }
	@status=0; for check in $(CHECKS); do \
	    echo "checks: $$check on $<"; \
	    $(PYTHON_EXE) layout_checks/$$check.py $< || status=1; \
	done; exit $$status

# Predicted gate, capacitor and outline area of the committed sizing against the layout
area: $(BUILD)/pcf_ota.spice $(BUILD)/pcf_ota.gds
	$(PYTHON) -m boxsizer.cli area pcf_ota

signoff: size netlist layout model
	signoff run signoff/pcf_ota.toml
	signoff run signoff/classab_buffer.toml

test: build/.installed build/tables/index.toml $(BUILD)/pcf_ota.spice $(BUFFER_BUILD)/classab_buffer.spice $(BUILD)/pcf_ota.gds $(BUILD)/pcf_ota.osdi
	$(PYTHON) -m pytest -q -rxX

clean:
	rm -rf build/pcf_ota build/classab_buffer build/signoff build/tables
