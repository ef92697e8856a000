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

flow/orfs/keep_flops.tcl maps the flops to kit cells before `synth`, as flow/synth.ys does. Without it the flow's Yosys folds HDR_WEAK_N into DISCHARGE and drives HDR_WEAK_N through a buf_4, leaving four flops (see sequencer-flop-merge.md).

## Constraints

flow/orfs/constraint.sdc holds the figures below. The flow repairs with them and slack.tcl times with them.

| Constraint | Value |
| --- | --- |
| CLK period | 10 ns (the macro's fastest bench runs a 15 ns cycle) |
| Input and output delay | 20% of the period, against CLK |
| Input driver | sky130_fd_sc_hd__buf_2 |
| Output load | 20 fF, HDR_MAIN_N 100 fF (as in benches/sequencer.sp) |
| Derate | 0.95 early, 1.05 late, on cells and nets |

## Figures

slack.tcl loads 6_final.odb, only that corner's Liberty, the flow's 6_final.spef and constraint.sdc, propagates the clock and lists the worst path to every endpoint. The setup slack is the worst of the max paths (setup, recovery, the clock gate's GATE and the outputs) and the hold slack the worst of the min paths. Violations are the markers in the detailed router's DRC report, plus the nets that fail the route step's last antenna check, plus the items of the flow's KLayout DRC on 6_final.gds.

| Figure | Value | Worst endpoint |
| --- | --- | --- |
| violations | 0 (router 0, antenna 0, KLayout 0) | |
| setup_slack_slow_ns | 2.4217 | HDR_WEAK_N output |
| hold_slack_slow_ns | 1.2272 | READY flop RESET_B removal |
| setup_slack_fast_ns | 6.9434 | HDR_WEAK_N output |
| hold_slack_fast_ns | 0.2533 | SLEEP flop D |

These come from `signoff sim build/helper-flow/flow.toml flow --corner tt --out build/helper-flow/out -j 1`, with a scratch configuration that adds the bench to signoff/sram.toml. A second run of `python3 -m sram16x16.flow --out build/helper-flow/run2` printed the same five figures. The flow's own final report agrees (worst setup 2.42 ns, worst hold 0.25 ns over both corners).

| Block | Count |
| --- | --- |
| Synthesised cells | 11: four dfstp_1, one dfrtp_1, the dlclkp_1 clock gate and five gates |
| Cells added by the flow | 7 port buffers, 4 clock buffers, 14 tap cells |
| Placed cells without fill | 36, 284 um2 of the 1126 um2 core (25%) |

The flow's ABC gives five gates where flow/synth.ys gives six, so the routed block and build/rtl/wake_sequencer.v differ in their gates. The run took 80.5 s of wall time and 95 s of CPU time (user and system, under /usr/bin/time), of which detailed routing took 9.1 s on two threads.
