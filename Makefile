# sagebrush-mash build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlist layout test signoff mod-dc crossings schematic-png logic logic-vectors model-records clean

all: netlist

netlist: $(NETLISTS) build/int1/int1.spice layout

# the first integrator with every leaf cell it uses, for its own configuration
build/int1/int1.spice: spice/int1.spice $(NETLISTS)
	@mkdir -p build/int1
	cat build/xschem/ota1.spice build/xschem/swboot.spice build/xschem/swn.spice \
	  build/xschem/swtg.spice spice/int1.spice > $@

# The first integrator as drawn: Magic's layout from the script, and the schematic that
# it is compared with and extracted against. Magic writes no EXTBlock on the rppd bodies,
# so it is added to the GDS. The schematic loses its estimated wire loads, which the
# extraction replaces, and the isolbox, which is drawn as the deep n-well around the
# bootstrapped devices but which neither Magic nor the LVS compares as a device.
layout: build/layout/int1.gds build/int1/int1_drawn.spice

build/layout/int1.gds: layout/int1.tcl layout/draw.tcl layout/extblock.py layout/check_wells.py \
                       build/xschem/swboot.spice
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int1.tcl \
	  < /dev/null > magic.log 2>&1
	@grep -q '^SIZE' build/layout/magic.log || { cat build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@ $@
	$(PYTHON_EXE) layout/check_wells.py $@ build/xschem/swboot.spice

build/int1/int1_drawn.spice: build/int1/int1.spice
	grep -v -e cparasitic -e isolbox $< > $@

# One xschem run a cell. xschem exits 0 on most errors, so an empty or
# missing subcircuit fails the rule instead.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem $(XSCHEM_FLAGS) \
	  -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/xschem/$*.log; rm -f $@; exit 1; }

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/sagebrush.toml

# output logic: its testbench, then the ORFS flow to routing with slack at the slow and fast corners
logic:
	python3 benches/logic_tb.py
	python3 rtl/smash_dout_flow.py

# the testbench vectors from the model's code streams
logic-vectors:
	python3 rtl/smash_dout_vectors.py

# whole modulator at typical, one DC input in full-scale units
DCIN ?= 0.5
mod-dc: netlist
	signoff sim signoff/sagebrush.toml mod_dc --corner tt --at dcin=$(DCIN)

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# one bench a job, its corners in turn, so that no two runs share a run folder
CROSS_BENCHES := ota1_ac ota2_ac int1_settle bias_startup s2fb cmp_offset quant1_tp quant2_tp \
                 clkgen_timing swboot_stress
CROSS_CORNERS := ff_hot_low ss_cold_bcs ff_cold_wcs
comma := ,
space := $(subst ,, )

crossings: $(CROSS_BENCHES:%=build/crossings/%.done)
	python3 doc/crossings_table.py build/crossings doc/crossings.md $(CROSS_BENCHES)

build/crossings/%.done: netlist
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $* --corner $(subst $(space),$(comma),$(CROSS_CORNERS)) \
	  --samples 0 -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1 || true
	touch $@

# Schematic images for the datasheet, outside CI. xschem draws only on an X display, so it
# runs under xvfb-run (Debian package xvfb).
SCHEMATIC_PNG := doc/ota1_schematic.png doc/cmp_schematic.png
PNG_SIZE_ota1 := 1900 1100
PNG_SIZE_cmp := 1800 1200

schematic-png: $(SCHEMATIC_PNG)

doc/%_schematic.png: xschem/%.sch $(wildcard xschem/*.sym)
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xvfb-run -a xschem --rcfile $(XSCHEMRC) \
	  --tcl 'set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print png $(CURDIR)/$@ $(PNG_SIZE_$*); exit' $< < /dev/null
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

clean:
	rm -rf build

# Model records outside CI: the block simulations at every corner with 20 mismatch samples
# each, then the level sweep, overload recovery and plots from their parameters. The records
# are written with any failed sample listed, and the target then fails as signoff did.
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold
model-records: $(NETLISTS)
	@mkdir -p build
	echo "$$(git rev-parse --short HEAD), $$(date -u +%F)" > build/model_records.commit
	signoff sim signoff/sagebrush.toml model_sndr --corner $(MODEL_CORNERS) -j 2 --samples 20 \
	  --out build/model_records > build/model_records.log 2>&1; status=$$?; \
	  tail -8 build/model_records.log; \
	  python3 doc/model_records.py build/model_records doc && exit $$status
