# ---------------------------------------------------------------------------
# Makefile  builds and tests orochargesar from source
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK_ROOT PYTHON_EXE
export PDK := ihp-sg13g2

XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.tcl)))
SCHEMATICS := $(CELLS:%=cells/%.sch)
NETLISTS   := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics layout picture clean
all: netlist rtl synth layout

# ---------------------------------------------------------------------------
# Leaf cells
# ---------------------------------------------------------------------------
schematics: $(SCHEMATICS)
netlist: $(NETLISTS)

# swref and swgate are the swboot table with their own entries.
cells/swref.sch build/schematics/swref.sch cells/swgate.sch build/schematics/swgate.sch: cells/swboot.tcl

cells/%.sch: cells/%.tcl scripts/schematic.tcl
	tclsh scripts/schematic.tcl $< $@

# xschem exits without a netlist where HOME has no .xschem folder.
build/netlist/%.spice: cells/%.sch $(wildcard cells/sym/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/$(@D) $*.sch > $(CURDIR)/$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "no netlist for $*"; exit 1; }

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

SWITCHES   := swboot swref swgate swnmos swshare swtee
SWITCH_GDS := $(SWITCHES:%=build/layout/%.gds)

layout: build/layout/ota.gds $(SWITCH_GDS) build/layout/capnet.gds build/layout/sar_core.gds

build/layout/ota.gds: layout/sar_core.tcl layout/common.tcl layout/ota.tcl layout/switches.tcl layout/capnet.tcl layout/core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sar_core.tcl > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no layout for ota"; exit 1; }

# The same Magic run writes the switch cells, the array and the core
$(SWITCH_GDS) build/layout/capnet.gds build/layout/sar_core.gds: build/layout/ota.gds
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no layout for $(basename $(@F))"; exit 1; }

# The core's schematic for LVS: the hand-written levels and the leaf cells in
# one file, without the wire loads of the array, which LVS refuses as ideal
# elements
CORE_LEAVES := ota capnet $(SWITCHES)
netlist: build/netlist/sar_core.spice
build/netlist/sar_core.spice: spice/sar_core.spice spice/sar_net.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	@mkdir -p $(@D)
	grep -v '^\.include' spice/sar_core.spice > $@
	grep -iv 'cparasitic' spice/sar_net.spice >> $@
	cat $(CORE_LEAVES:%=build/netlist/%.spice) >> $@

# LU.b and wide-metal spacing of the OTA and the core
.PHONY: layout-rules
layout-rules: build/layout/ota.gds build/layout/sar_core.gds scripts/layout_rules.py
	$(PYTHON_EXE) scripts/layout_rules.py build/layout/ota.gds ota
	$(PYTHON_EXE) scripts/layout_rules.py build/layout/sar_core.gds sar_core

# The committed pictures of the OTA and the core, outside CI
picture: build/layout/ota.gds build/layout/sar_core.gds layout/picture.py
	klayout -zz -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png -r layout/picture.py
	klayout -zz -rd gds=build/layout/sar_core.gds -rd png=doc/core_layout.png -rd width=900 -r layout/picture.py

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: rtl synth
rtl: build/rtl/sar_ctrl.vvp build/rtl/search.vvp
synth: build/synth/sar_ctrl.spice

# d_cosim loads this image through Icarus's libvvp.
build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/synth/sar_ctrl.v: rtl/sar_ctrl.sv scripts/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

build/synth/sar_ctrl.spice: rtl/sar_ctrl.sv build/synth/sar_ctrl.v scripts/logic_spice.tcl
	tclsh scripts/logic_spice.tcl rtl/sar_ctrl.sv build/synth/sar_ctrl.v $(STDCELL_SPICE) $@

# Testbench sequencer of the offset search
build/rtl/search.vvp: rtl/sar_ctrl.sv benches/search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s search -o $@ $^

# ---------------------------------------------------------------------------
# Demonstration and tests
# ---------------------------------------------------------------------------
.PHONY: demo test check-schematics robustness
demo: all
	signoff sim signoff/orochargesar.toml demo --corner tt --out build/demo
	@tclsh scripts/code_error.tcl --table build/demo/spec/demo/tt/run.log

# 32 static inputs at every corner, outside CI: stop count, codes and errors
robustness: all
	signoff sim signoff/orochargesar.toml adc_robust --corner tt,ss_cold,ff_hot \
	  --at set=1,2,3,4 --out build/robustness
	tclsh scripts/robustness.tcl build/robustness > build/robustness/summary.txt
	@cat build/robustness/summary.txt

# Block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_hot_low,ss_cold_high,ss_cold_passives_bcs,ff_hot_passives_wcs
CROSSING_BENCHES := ota_gain ota_loop bias_start comparator int_step switches adc_soa
CROSSING_CM_BENCHES := comparator int_step adc_soa
.PHONY: crossings static-sample offset-corners
crossings: all
	signoff sim records/records.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --out build/crossings/ranges
	signoff sim records/records.toml $(filter-out $(CROSSING_CM_BENCHES),$(CROSSING_BENCHES)) \
	  --corner ff_hot_low --out build/crossings/ff_hot_low
	signoff sim records/records.toml $(CROSSING_CM_BENCHES) --corner ff_hot_low \
	  --at vcm_in=0.65 --out build/crossings/ff_hot_low_cm

# adc_static on fixed-seed mismatch samples, outside CI (signoff draws at
# least two)
static-sample: all
	signoff sim records/records.toml adc_static --corner tt --samples 2 --out build/static_sample

# The offset's 30 samples at the extreme corners, outside CI
offset-corners: all
	signoff sim signoff/orochargesar.toml adc_offset --corner ss_cold,ff_hot --out build/offset_corners

# The committed schematics must be what their tables write today.
check-schematics: $(CELLS:%=build/schematics/%.sch)
	@for cell in $(CELLS); do cmp -s cells/$$cell.sch build/schematics/$$cell.sch || \
	  { echo "cells/$$cell.sch differs from what cells/$$cell.tcl writes"; exit 1; }; done
	@echo "schematics match their tables"

build/schematics/%.sch: cells/%.tcl scripts/schematic.tcl
	@mkdir -p $(@D)
	tclsh scripts/schematic.tcl $< $@

test: all check-schematics
	tclsh tests/all.tcl
