PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

HD_ROOT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIBERTY := $(HD_ROOT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD_ROOT)/spice/sky130_fd_sc_hd.spice
HD_VERILOG := $(HD_ROOT)/verilog/primitives.v $(HD_ROOT)/verilog/sky130_fd_sc_hd.v
SEQUENCER_PORTS := CLK EN RST_N READY SLEEP HDR_WEAK_N HDR_MAIN_N DISCHARGE

.PHONY: rtl rtl-test

rtl: build/rtl/wake_sequencer.spice

# synth.ys reads the liberty through this link, because a yosys script can't expand PDK_ROOT
build/rtl/sky130_fd_sc_hd__tt_025C_1v80.lib: $(HD_LIBERTY)
	@mkdir -p $(dir $@)
	ln -sf $< $@

build/rtl/wake_sequencer.json build/rtl/wake_sequencer.v &: rtl/wake_sequencer.sv flow/synth.ys build/rtl/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log -s flow/synth.ys

build/rtl/wake_sequencer.spice: build/rtl/wake_sequencer.json flow/netlist_spice.py $(HD_SPICE)
	$(PYTHON) flow/netlist_spice.py $< $(HD_SPICE) $@ --top wake_sequencer --ports "$(SEQUENCER_PORTS)"

# bench on the rtl, then on the synthesised netlist
build/rtl/tb_rtl.vvp: tests/rtl/wake_sequencer_tb.sv rtl/wake_sequencer.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(HD_VERILOG) rtl/wake_sequencer.sv $<

build/rtl/tb_netlist.vvp: tests/rtl/wake_sequencer_tb.sv build/rtl/wake_sequencer.v
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(HD_VERILOG) build/rtl/wake_sequencer.v $<

# vvp's exit status after $fatal is not trusted alone, so the printed counts are checked as well
rtl-test: build/rtl/tb_rtl.vvp build/rtl/tb_netlist.vvp
	@for run in rtl netlist; do \
	  echo "wake_sequencer_tb on the $$run"; \
	  $(VVP) -n build/rtl/tb_$$run.vvp | tee build/rtl/tb_$$run.log || exit 1; \
	  grep -qx 'failures = 0' build/rtl/tb_$$run.log || { echo "rtl-test: $$run bench failed"; exit 1; }; \
	  grep -qx 'reset_unknowns = 0' build/rtl/tb_$$run.log || { echo "rtl-test: $$run bench saw unknown outputs"; exit 1; }; \
	done
