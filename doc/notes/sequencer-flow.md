# Sequencer: stock OpenROAD flow

The wake sequencer (rtl/wake_sequencer.sv) is placed and routed by the unmodified OpenROAD-flow-scripts flow in $FLOW_HOME on the sky130hd platform. `python3 -m sram16x16.flow` runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/orfs/config.mk all drc` in a fresh folder (orfs/ under $SIGNOFF_DIR, or under --out), then times the routed block once for each corner with flow/orfs/slack.tcl. `make flow` runs it into build/flow, and the signoff bench `flow` runs it once.

## Flow settings

| Setting | Value |
| --- | --- |
| Front end | yosys-slang (SYNTH_HDL_FRONTEND = slang) |
| Corners | slow: sky130_fd_sc_hd__ss_n40C_1v44, fast: sky130_fd_sc_hd__ff_n40C_1v95 |
| Hold repair margin | 0.1 ns |
| Die, core | 45 x 45 um, core from (5, 5) to (40, 40) um |
| Threads, routing seed | 2, OR_SEED = 1 |

The macro runs from 1.5 to 1.95 V and from -40 to 85 C. The kit has no ss view at 1.5 V, and near 1.4 V its cold ss views are slower than the hot ones, so the 1.44 V view at -40 C bounds the slow end. The fast view is the fast end of the range itself. A core of 30 um leaves the stock power grid no room for its met5 straps (PDN-0185), which sets the die size.

flow/orfs/keep_flops.tcl maps the flops to kit cells before `synth`, as flow/synth.ys does. Without it the flow's Yosys folds HDR_WEAK_N into DISCHARGE and drives HDR_WEAK_N through a buf_4, leaving four flops (see the note Sequencer: DISCHARGE merged into HDR_WEAK_N). flow/orfs/keep_drivers.tcl, the flow's PRE_FLOORPLAN_TCL, sets dont_touch on the four output drivers of the RTL and on their port nets. Without it the placer's remove_buffers takes the drivers out and buffer_ports puts port buffers of its own size in their place.

## Constraints

flow/orfs/constraint.sdc holds the figures below. The flow repairs with them and slack.tcl times with them.

| Constraint | Value |
| --- | --- |
| CLK period | 10 ns (the macro's fastest bench runs a 15 ns cycle) |
| Input and output delay | 20% of the period, against CLK |
| Input driver | sky130_fd_sc_hd__buf_2 |
| Output load | READY 14 fF, SLEEP 69 fF, HDR_WEAK_N 23 fF, HDR_MAIN_N 460 fF, DISCHARGE 6 fF |
| Max transition | 1.5 ns at both corners |
| Derate | 0.95 early, 1.05 late, on cells and nets |

The loads are the largest that the sequencer bench measures on each output at tt, ss_cold and ff_hot, rounded up (see the note Sequencer header drive). The slow Liberty view allows 5 ns of transition, so the SDC keeps the kit's typical 1.5 ns at both corners.

## Figures

slack.tcl loads 6_final.odb, only that corner's Liberty, the flow's 6_final.spef and constraint.sdc, propagates the clock and lists the worst path to every endpoint. The setup slack is the worst of the max paths (setup, recovery, the clock gate's GATE and the outputs) and the hold slack the worst of the min paths. It also prints the count of pins over their slew or capacitance limit and the worst slack of each limit. Violations are the markers in the detailed router's DRC report, plus the nets that fail the route step's last antenna check, plus the items of the flow's KLayout DRC on 6_final.gds.

| Figure | Value | Worst endpoint or pin |
| --- | --- | --- |
| violations | 0 (router 0, antenna 0, KLayout 0) | |
| setup_slack_slow_ns | 2.8696 | HDR_MAIN_N output |
| hold_slack_slow_ns | 1.2423 | |
| slew_slack_slow_ns | 0.0477 | HDR_MAIN_N rising, 1.45 ns |
| capacitance_slack_slow_pf | 0.0665 | |
| setup_slack_fast_ns | 6.9973 | |
| hold_slack_fast_ns | 0.2525 | |
| slew_slack_fast_ns | 1.1222 | |
| capacitance_slack_fast_pf | 0.1026 | |
| limit_violations | 0 | |

These come from `python3 -m sram16x16.flow --out build/flow` on commit 5077584, and `signoff sim signoff/sram.toml flow` on the same commit printed the same ten figures. The figures of the previous constraints (HDR_MAIN_N at 100 fF and straight from its flop) were setup 2.4217 and 6.9434 ns and hold 1.2272 and 0.2533 ns at the slow and fast corners.

| Block | Count |
| --- | --- |
| Synthesised cells | 16: four dfstp_1, one dfrtp_1, the dlclkp_1 clock gate, six gates and the four output drivers |
| Cells added by the flow | 3 port buffers (EN, RST_N and DISCHARGE), 4 clock buffers, and tap cells |
| Core use | 293 um2, 26% as the flow reports it |

The flow's ABC gives an inverter where flow/synth.ys gives a clkinv_1, and an or2_1 for an or2_0, so the routed block and build/rtl/wake_sequencer.v differ in those gates. The run took 94 s of wall time and 108 s of CPU time (user and system, under /usr/bin/time).
