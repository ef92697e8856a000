# Wake sequencer

The wake sequencer (rtl/wake_sequencer.sv) holds its state in five flops, one for each output, so no other flop is needed. Its next-state logic reads only these flops and EN. READY, SLEEP, HDR_WEAK_N and HDR_MAIN_N reach the macro through kit buffers sized for their loads, and DISCHARGE comes straight from its flop (see the note Sequencer header drive). The flops are clocked through a kit clock gate (sky130_fd_sc_hd__dlclkp_1) whose enable is EN or the weak header's flop at 0, because the asleep state is the only one with the weak header off. No flop is clocked while the sequencer is asleep with EN at 0.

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

flow/synth.ys maps the flops to kit cells before `synth`, so that Yosys does not merge DISCHARGE into HDR_WEAK_N (see the note Sequencer: DISCHARGE merged into HDR_WEAK_N). The result has 16 cells: four dfstp_1, one dfrtp_1, the clock gate, six gates and the four output drivers (buf_4 on READY and SLEEP, buf_2 on HDR_WEAK_N, buf_16 on HDR_MAIN_N). flow/netlist_spice.py writes the subcircuit from the Yosys JSON in the kit's port order, with VPWR and VPB on VDD and VGND and VNB on VSS.

## Results

The Icarus testbench (tests/rtl/wake_sequencer_tb.sv) checks every output at every clock edge against a separate reference on the RTL and on the synthesised netlist with the kit's functional models, run by `make rtl-test`. Both print failures = 0 and reset_unknowns = 0.

benches/sequencer.sp runs the subcircuit at transistor level with the header and the macro's own loads on every output, at 20 MHz and then on CLK edges 3 ns apart. The figures below come from `signoff sim signoff/sram.toml sequencer` at each corner on commit 5077584, on the synthesised netlist of kit cells and the schematic header. The note Sequencer header drive describes the deck and gives its other figures.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| ready_ns, EN rise to READY at 50% | 148.33 | 148.81 | 148.23 |
| sleep_fall_ns, EN rise to SLEEP fall at 50% | 148.41 | 148.95 | 148.31 |
| idd_seq_sleep_ua, asleep, clock running | 0.141 | 0.112 | 0.166 |
| sequence_errors | 0 | 0 | 0 |
| invalid_states, 3 ns edges | 0 | 0 | 0 |

The sleep current, which includes the four drivers, is within the 0.6 uA budget for the always-on logic at ff_hot. The row sequencer_states holds invalid_states at ss_cold and ff_hot.
