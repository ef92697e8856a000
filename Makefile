PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3
CONFIG := signoff/sram.toml

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl sim test clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, which CI's empty HOME lacks
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(dir $@) -N $(notdir $@) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

clean:
	rm -rf build spec
