# sagebrush-mash build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test signoff mod-dc clean

all: netlist

netlist: $(NETLISTS)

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

# whole modulator at typical, one DC input in full-scale units
DCIN ?= 0.5
mod-dc: netlist
	signoff sim signoff/sagebrush.toml mod_dc --corner tt --at dcin=$(DCIN)

clean:
	rm -rf build
