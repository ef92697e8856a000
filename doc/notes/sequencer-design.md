# Wake sequencer

The wake sequencer (rtl/wake_sequencer.sv) holds its state in its five output flops, so every output comes straight from a flop and no other flop is needed. Its flops are clocked through a kit clock gate (sky130_fd_sc_hd__dlclkp_1) whose enable is EN or HDR_WEAK_N low, because the asleep state is the only one with the weak header off. No flop is clocked while the sequencer is asleep with EN at 0.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| CLK | in | clock, 20 MHz in the application |
| EN | in | 1 requests the awake state, synchronous to CLK and not synchronised inside |
| RST_N | in | asynchronous reset to the asleep state |
| READY | out | 1 while accesses are accepted |
| SLEEP | out | 1 holds the wordline clamps, the control's idle state and the output latches |
| HDR_WEAK_N | out | 0 turns the weak header stage on |
| HDR_MAIN_N | out | 0 turns the main header stage on |
| DISCHARGE | out | 1 turns the VVDD discharge NMOS on |
| VDD, VSS | supply | always-on rail and ground (SPICE subcircuit only) |

The SPICE subcircuit build/rtl/wake_sequencer.spice has the ports in the order of this table.

## States

| State | READY | SLEEP | HDR_WEAK_N | HDR_MAIN_N | DISCHARGE | Next with EN = 1 | Next with EN = 0 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ASLEEP | 0 | 1 | 1 | 1 | 1 | WEAK_ON | ASLEEP |
| WEAK_ON | 0 | 1 | 0 | 1 | 0 | MAIN_ON | ASLEEP |
| MAIN_ON | 0 | 1 | 0 | 0 | 0 | AWAKE | ASLEEP |
| AWAKE | 1 | 0 | 0 | 0 | 0 | AWAKE | DRAINING |
| DRAINING | 0 | 0 | 0 | 0 | 0 | AWAKE | MAIN_ON |

A wake-up takes three edges (weak header, main header, READY). At the edge that samples EN at 0, READY falls, SLEEP rises one edge later, and the headers turn off one edge after that. MAIN_ON also serves as the second step of sleep entry, so EN sampled low for one or two edges returns READY at the next high sample without turning the headers off, while three low samples give a full wake-up. Any other code reaches ASLEEP or WEAK_ON within two clocked edges.

RST_N should be released with EN at 0. The clock gate is then closed and the release has no recovery or removal timing against CLK.

## Implementation

flow/synth.ys maps the flops to kit cells before `synth`, so that Yosys does not merge DISCHARGE into HDR_WEAK_N (see sequencer-flop-merge.md). The result has 12 cells: four dfstp_1, one dfrtp_1, the clock gate and six gates. flow/netlist_spice.py writes the subcircuit from the Yosys JSON in the kit's port order, with VPWR and VPB on VDD and VGND and VNB on VSS.

## Results

The Icarus testbench (tests/rtl/wake_sequencer_tb.sv) checks every output at every clock edge against a separate reference on the RTL and on the synthesised netlist with the kit's functional models, run by `make rtl-test`. Both print failures = 0 and reset_unknowns = 0.

benches/sequencer.sp runs the subcircuit at transistor level with the outputs loaded by 20 fF (HDR_MAIN_N by 100 fF). The figures below come from `signoff sim build/sequencer/dev.toml sequencer --corner tt,ff_hot -j 2 --out build/sequencer/run` on the synthesised netlist of kit cells.

| Figure | tt | ff_hot |
| --- | --- | --- |
| ready_ns, EN rise to READY at 50% | 148.35 | 148.26 |
| sleep_fall_ns, EN rise to SLEEP fall at 50% | 148.29 | 148.21 |
| idd_seq_sleep_ua, asleep, clock running | 0.143 | 0.168 |
| sequence_errors | 0 | 0 |

The sleep current is within the 0.6 uA budget for the always-on logic at ff_hot. The other three corners and the stock OpenROAD flow were not run.
