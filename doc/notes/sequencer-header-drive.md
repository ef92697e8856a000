# Sequencer header drive

The wake sequencer keeps its state in five flops, and its next-state logic reads only those flops and EN. READY, SLEEP and the two header gates leave the sequencer through kit buffers that rtl/wake_sequencer.sv instantiates, so no load of the macro sits on a net that the next state reads. DISCHARGE comes straight from its flop, because it drives about 6 fF and no next state reads it.

| Port | Driver | Load at tt (fF) | ss_cold | ff_hot | Load in the flow's SDC |
| --- | --- | --- | --- | --- | --- |
| READY | sky130_fd_sc_hd__buf_4 | 12.9 | 12.4 | 13.5 | 14 fF |
| SLEEP | sky130_fd_sc_hd__buf_4 | 64.8 | 59.3 | 68.1 | 69 fF |
| HDR_WEAK_N | sky130_fd_sc_hd__buf_2 | 20.8 | 18.5 | 22.5 | 23 fF |
| HDR_MAIN_N | sky130_fd_sc_hd__buf_16 | 417.7 | 352.5 | 459.8 | 460 fF |
| DISCHARGE | its dfstp_1 flop | 5.6 | 5.4 | 5.4 | 6 fF |

Each load is the larger charge of the output's two edges at 20 MHz divided by the supply, read by the sequencer bench through a zero-volt source in series with the output. It includes the macro's wire estimates, and READY includes a kit flop and 10 fF outside the macro, as the pin-timing bench assumes. The main stage takes less than the 0.6 pF that its gate area suggests, because the hvt channel forms only over the part of the swing beyond its threshold, and least at ss_cold. The SDC takes the largest of the three corners, rounded up.

## Placement of the drivers

The drivers are kit cells in the sequencer rather than a VDD driver stage in the header cell. The stock flow then places them with the flops, times the path from CLK to the header's gate with the real load, and checks their slew and capacitance limits against the kit's Liberty. A stage drawn into the header would have left the flow a pin loaded by a small driver input and a hand-sized stage that no Liberty check covers. The architecture's block table already places the header drivers with the sequencer. flow/orfs/keep_drivers.tcl (the flow's PRE_FLOORPLAN_TCL) sets dont_touch on the four drivers and their port nets, because the placer's remove_buffers would otherwise take them out and buffer_ports would put port buffers of its own size in their place. The routed block has the four drivers on the four ports.

buf_16 is the largest kit buffer. Into 0.46 pF at the slow Liberty view (ss, 1.44 V, -40 C), its rising edge, which turns the main stage off, takes 1.45 ns against the SDC's limit of 1.5 ns, and its falling edge, which turns it on, 0.39 ns. The transistor runs are faster: at ss_cold (1.5 V) every output is within 10% of its rail 2.8 ns after a CLK edge. buf_2 and buf_4 carry their loads at a small part of their max_capacitance.

## Sequencer bench

benches/sequencer.sp runs the synthesised netlist of kit cells at transistor level with the header cell and the loads of the macro on every output: the 17 wordline clamps, the 16 output latches, the access control, rpre_gate and the wordline enable gate on SLEEP, the READY input latch and the pin load on READY, and the header with 3 pF of periphery on VVDD beside the header's own decoupling. The header and the loads have their own supplies, so i(vdd) is the sequencer's own current.

The deck first wakes the macro and puts it to sleep at 20 MHz, as before, and then runs 24 CLK edges 3 ns apart: a wake-up, a sleep entry, a wake-up at the edge after the headers turned off, EN low for one edge, EN low for two edges, and a sleep entry with one more edge asleep. EN changes 1 ns after an edge. The outputs are sampled before the first fast edge and 2.8 ns after the source of each fast edge, about 0.1 ns before the next edge reaches the CLK pin. A sample counts in `invalid_states` when any output is between 10% and 90% of VDD or the five outputs give a code outside the state table of the Wake sequencer note (section States). Every sample starts at -1 V, so a sample that ngspice can't read counts as well. The fast samples are also compared with the expected state, and a mismatch adds to `sequence_errors`.

The row sequencer_states holds `invalid_states` at 0 at ss_cold and ff_hot. The figures below are from `signoff sim signoff/sram.toml sequencer --corner ss_cold` and `--corner ff_hot,tt -j 2` on commit 5077584, on the schematic header and the synthesised netlist. The sf_cold column is from the same deck run on commit 5077584 with `--corner sf_cold`.

| Figure | ss_cold | tt | ff_hot | sf_cold |
| --- | --- | --- | --- | --- |
| invalid_states, 3 ns edges | 0 | 0 | 0 | 0 |
| sequence_errors, 20 MHz and 3 ns edges | 0 | 0 | 0 | 0 |
| ready_ns, EN rise to READY at 50%, 20 MHz | 148.81 | 148.33 | 148.23 | 148.68 |
| sleep_fall_ns, EN rise to SLEEP fall at 50% | 148.95 | 148.41 | 148.31 | 148.78 |
| idd_seq_sleep_ua, asleep, clock running | 0.112 | 0.141 | 0.166 | 0.109 |

The same deck run on the netlist of commit cc9b37f, whose HDR_MAIN_N came straight from the flop that the next state reads, gave invalid_states = 9 and sequence_errors = 6 at ss_cold, so the bench sees the failure that it guards. A copy of the deck with a 5 ps step, run at ss_cold through a scratch configuration that includes signoff/sram.toml, gave the same states and counts and every other figure within 1% of the 20 ps run: ready_ns 148.81 against 148.81, peak main inrush 14.72 against 14.73 mA, load_main_ff 352.7 against 352.5, idd_seq_sleep_ua 0.1109 against 0.1115 (0.5%), and load_ready_ff 12.33 against 12.42, the largest difference (0.7%).

## Inrush when the main stage closes early

The weak stage turns on at the first wake-up edge and the main stage at the second. With the edges 3 ns apart the main stage closes onto a VVDD that the weak stage has only part charged, and draws a peak from VDD many times that of a wake-up at 20 MHz. The peaks are the header's own VDD current in the sequencer bench, and the weak stage's ramp is vvdd_95_ns of the header bench (`signoff sim signoff/sram.toml header --corner sf_cold` and `--corner ff_hot`, commit 5077584, header driven through the same buffers).

| Figure | sf_cold | ss_cold | tt | ff_hot |
| --- | --- | --- | --- | --- |
| VVDD when HDR_MAIN_N falls through 50%, 3 ns edges (% of VDD) | 28.7 | 29.8 | 50.9 | 54.8 |
| Peak header current, main stage on 3 ns edges (mA) | 14.75 | 14.73 | 32.34 | 38.04 |
| Peak header current, main stage 50 ns after the weak stage (mA) | 2.03 | 1.70 | 2.77 | 3.66 |
| Peak header current, weak stage alone (mA) | 0.72 | 0.73 | 2.01 | 2.50 |
| VVDD to 95% after the weak stage turns on, header bench (ns) | 17.4 | | | 7.0 |

The state machine itself works on edges 3 ns apart at every corner run. What remains is a supply matter: the second edge of a wake-up should come at least 20 ns after the first, the weak stage's ramp at sf_cold rounded up, or the chip's VDD must carry a peak of up to 38 mA (ff_hot). Only the main stage's turn-on draws such a peak, so the third edge of a wake-up and the edges of a sleep entry have no spacing limit. The peak on 3 ns edges is the largest over all 24 fast edges, and it came at the second edge of the first wake-up at every corner.

## Flow

`python3 -m sram16x16.flow --out build/flow` on commit 5077584 (the bench `flow` of signoff/sram.toml runs the same) routed the block with no violation and gave the figures below, and `signoff sim signoff/sram.toml flow` printed the same. slack.tcl now also prints the violation count and worst slack of the slew and capacitance limits with each corner's Liberty, and flow.py prints them. The SDC keeps the kit's 1.5 ns max_transition at both corners, because the slow view alone would allow 5 ns.

| Figure | Slow (ss, 1.44 V, -40 C) | Fast (ff, 1.95 V, -40 C) |
| --- | --- | --- |
| Setup slack (ns) | 2.8696, HDR_MAIN_N output | 6.9973 |
| Hold slack (ns) | 1.2423 | 0.2525 |
| Slew slack (ns) | 0.0477, HDR_MAIN_N rising | 1.1222 |
| Capacitance slack (pF) | 0.0665 | 0.1026 |
| Slew and capacitance violations | 0 | 0 |

violations = 0 (router, antenna and KLayout). The run took 94 s of wall time and 108 s of CPU time.

## Whole macro

`signoff sim signoff/sram.toml model --corner tt` on commit 5077584, whose transistor run wakes the whole macro through the synthesised sequencer and header on 15 ns edges before it writes and reads, gave bit_errors = 0, access_ns = 1.5337 and access_error_pct = 0.2806 (schematic, with the drawn blocks extracted). The logic bench (`signoff sim signoff/sram.toml logic`) gave failures = 0 and reset_unknowns = 0 over 1818 checks on the RTL and the netlist, and with tests/faults/sequencer_early_ready.patch applied to a copy and `make rtl` run it gave failures = 64. The wake bench was not run.

## Failures met

SLEEP was first left on its flop, with the 60 fF of its loads. At ss_cold it was at 66% of VDD 2.6 ns after the edge that set it, and to_asleep reads that flop, so the hazard of HDR_MAIN_N was repeated on a smaller scale. SLEEP and READY were given buffers too.

The first count of states used a sum() of a vector, which ngspice does not have. The `let` failed, left invalid_states at its start value of 0, and the deck printed 0, while signoff failed the run on ngspice's error message. The count is now built from scalars, and each sample is preset to -1 so that a failed measurement counts against the row.

The first routed run stopped in flow.py, which took OpenSTA's limit slacks for seconds and farads. They are in ns and pF, and the parser now rejects only a slack near 1e30, which OpenSTA gives where no pin has a limit.
