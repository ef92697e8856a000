PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# each whole-macro run holds about 3.1 GB, nearly all of it copies of the kit's model cards made for every
# transistor as ngspice reads the deck, so at most six run at once on a 24 GB machine
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists layouts generated check-generated sim test pytest signoff plots layout-plots trim-sweep access-sweep mismatch-access datasheet-plots mc-300 share crossings clean

all: netlists rtl layouts

include flow/rtl.mk
include flow/flow.mk
include benches/pin_timing.mk

netlists: $(NETLISTS)

layouts: $(LAYOUTS:%=build/layout/%.mag)

# subcell order of the drawn blocks
-include $(wildcard layout/*.mk)

# each script draws one block and saves it in the current folder; subcells come from build/layout too
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# xschem needs its own folder under HOME, which an empty HOME lacks
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(dir $@) -N $(notdir $@) $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# committed generated files must match their generators
generated:
	$(PYTHON) benches/make_offset_staircase.py
	$(PYTHON) benches/make_decoder_stimulus.py
	$(PYTHON) spice/make_array.py > spice/array.spice
	$(PYTHON) spice/make_row_decoder.py > spice/row_decoder.spice
	$(PYTHON) benches/make_sequences.py
	$(PYTHON) benches/make_replica_share.py
	$(PYTHON) benches/make_model_readpath.py

check-generated:
	@mkdir -p build/generated
	$(PYTHON) spice/make_array.py > build/generated/array.spice
	$(PYTHON) benches/make_sequences.py --out build/generated
	$(PYTHON) benches/make_offset_staircase.py benches/offset.sp build/generated/offset.sp
	$(PYTHON) benches/make_decoder_stimulus.py benches/decoder.sp build/generated/decoder.sp
	cmp benches/offset.sp build/generated/offset.sp
	cmp benches/decoder.sp build/generated/decoder.sp
	$(PYTHON) spice/make_row_decoder.py > build/generated/row_decoder.spice
	cmp spice/array.spice build/generated/array.spice
	cmp spice/row_decoder.spice build/generated/row_decoder.spice
	$(PYTHON) benches/make_replica_share.py build/generated/replica_share.sp
	cmp benches/replica_share.sp build/generated/replica_share.sp
	$(PYTHON) benches/make_model_readpath.py build/generated/model_readpath.sp
	cmp benches/model_readpath.sp build/generated/model_readpath.sp
	cmp benches/model_stimulus.svh build/generated/model_stimulus.svh
	for name in rw wake active model; do cmp benches/$${name}_stimulus.inc build/generated/$${name}_stimulus.inc && \
	  cmp benches/$${name}_accesses.csv build/generated/$${name}_accesses.csv && \
	  cmp benches/$${name}_edges.txt build/generated/$${name}_edges.txt || exit 1; done

sim: all
	signoff sim signoff/sram.toml rw --corner tt

pytest: all
	$(PYTHON) -m pytest -q tests

# the drawn blocks' configurations run beside the macro's on the cores that its memory leaves free
SIGNOFF_MAIN := signoff/sram.toml
SIGNOFF_SIDE := $(filter-out $(SIGNOFF_MAIN),$(CONFIGS))
SIDE_JOBS ?= 1

signoff: all
	@mkdir -p build
	@for config in $(SIGNOFF_SIDE); do \
	  signoff run -j $(SIDE_JOBS) $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; \
	echo "== signoff run $(SIGNOFF_MAIN)"; \
	signoff run -j $(SIGNOFF_JOBS) $(SIGNOFF_MAIN) | tee build/signoff-sram.log; \
	wait; \
	status=0; \
	for config in $(SIGNOFF_SIDE); do \
	  echo "== signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; \
	done; \
	for config in $(CONFIGS); do \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "signoff: $$config did not pass"; status=1; }; \
	done; \
	exit $$status

# the datasheet's curves, from a tt run of snm and rw (matplotlib is needed here only)
plots: all
	signoff sim signoff/sram.toml snm rw --corner tt --out build/plots
	PYTHONPATH=. $(PYTHON) doc/plots.py --butterfly build/plots/spec/snm/tt/butterfly.txt --waves build/plots/spec/rw/tt/rw_waves.txt

# small views of the drawn blocks for the datasheet, from the GDS that signoff's extraction writes
layout-plots: all
	signoff extract signoff/sense_amp.toml sense_amp --out build/plots/extract-sense_amp --to build/plots/extracted
	signoff extract signoff/replica_chain.toml replica_column replica_reference --out build/plots/extract-replica \
	  --to build/plots/extracted
	for cell in sense_amp replica_column replica_reference; do \
	  $(PYTHON) doc/layout_png.py build/plots/extracted/$$cell.gds doc/layout_$$cell.png || exit 1; done

test: check-generated pytest signoff

# runs outside CI, recorded in doc/notes/studies.md
STUDIES := build/studies
STUDY_JOBS ?= 2

# mc with mismatch at ss_cold and ff_hot, every sample at all four trim codes, and the datasheet's trim table;
# the margin counts six sigmas of the sense amplifier's offset at its limit, 10 mV (doc/notes/trim-sweep.md)
OFFSET_SIGMA_MV := 10
trim-sweep: all
	signoff sim signoff/sram.toml mc --corner ss_cold,ff_hot -j $(STUDY_JOBS) --out $(STUDIES)/trim-sweep
	PYTHONPATH=. $(PYTHON) -m sram16x16.trim_table $(STUDIES)/trim-sweep/spec/mc --corner ss_cold --corner ff_hot \
	  --offset-sigma-mv $(OFFSET_SIGMA_MV) > $(STUDIES)/trim-sweep/trim_table.md; \
	  status=$$?; cat $(STUDIES)/trim-sweep/trim_table.md; exit $$status

# read access of the model and the transistors against supply and temperature at tt, for the datasheet
access-sweep: all
	signoff sim signoff/sram.toml model --corner tt --at vdd=1.5,1.65,1.8,1.95 -j $(STUDY_JOBS) --out $(STUDIES)/access-vdd
	signoff sim signoff/sram.toml model --corner tt --at temp=-40,25,85 -j $(STUDY_JOBS) --out $(STUDIES)/access-temp

# the read path from CLK to Q with 40 mismatch samples at ss_cold, the datasheet's read access under mismatch
mismatch-access: all
	signoff sim benches/studies.toml model_readpath --corner ss_cold -j $(STUDY_JOBS) --out $(STUDIES)/mismatch-access

# the datasheet's SAE histograms and access curves, from the trim sweep and the access sweep
datasheet-plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py --sae-runs $(STUDIES)/trim-sweep/spec/mc --sae-prefix ss_cold \
	  --supply-runs $(STUDIES)/access-vdd/spec/model --temperature-runs $(STUDIES)/access-temp/spec/model

mc-300: all
	signoff sim signoff/sram.toml mc --corner ss_cold --samples 300 --out $(STUDIES)/mc-300

share: all
	signoff sim benches/studies.toml replica_share --schematic --corner ss_cold --out $(STUDIES)/share
	signoff sim signoff/sram.toml mc --schematic --corner ss_cold --out $(STUDIES)/mc-schematic

crossings: all
	signoff sim benches/studies.toml snm write_check --corner sf_hot,sf_hot_high --out $(STUDIES)/crossings-sf
	signoff sim benches/studies.toml write_check replica_chain --corner fs_cold --out $(STUDIES)/crossings-fs
	signoff sim benches/studies.toml replica_chain mc --samples 0 --corner ff_hot_low --out $(STUDIES)/crossings-ff
	signoff sim benches/studies.toml snm write_check replica_chain mc --samples 0 --corner ss_cold_low_rc,ff_hot_high_rc \
	  --out $(STUDIES)/crossings-passives

clean:
	rm -rf build spec
