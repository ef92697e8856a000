# Pin timing

A, D, CEN and WEN reach the macro through input latches that are open while CLK is low and no access is active. The access control closes them from CLKI through the NOR of CLKI and WLEN (OPEN_N rises) and one more inverter (OPEN falls). EN goes straight to the wake sequencer, whose flops sample it at the rising edge of CLK, and in the asleep state it also opens the sequencer's clock gate. The setup and hold of each of these inputs to the rising edge of CLK is found by bisection on a bench of the input path, for the datasheet.

## Bench

benches/pin_timing.sp holds the blocks between the pins and the first state that each input sets, wired as in spice/sram16x16.spice: the clock buffer, the 23 input latches (CEN, WEN, READY, A0 to A3, D0 to D15), the access control, rpre_gate, the row decoder with the array's wordline loads of benches/decoder.sp, the replica chain, the wake sequencer of build/rtl/wake_sequencer.spice and the header stages it drives. Each output carries its next stage:

| Net | Load |
| --- | --- |
| OPEN, OPEN_N | the 23 input latches, 20 fF each |
| PRE_N, WE, SAE | 16 io_column cells (precharge, write driver, sense amplifier) on bitlines held by the bench, 10 fF each |
| RDEN | the access control and 16 output latches, 10 fF |
| WL0 to WL15 | 32 access gates and 10 fF each |
| RWL | the replica chain and the decoder's RWL dummy, 2 fF |
| RPRE_N | the replica chain, 8 fF |
| SLEEP | control, decoder, rpre_gate and output latches, 20 fF |
| HDR_WEAK_N, HDR_MAIN_N, DISCHARGE | the header, 4 fF each |
| READY | the READY latch, a kit flop and 10 fF |
| DL0 to DL15 | the write drivers |

SAE is loaded as in the macro, by the sense amplifiers of the 16 io_column cells, the control and 10 fF, rather than by the RC ladder of benches/replica_chain.sp, whose wire sums to 9.6 fF. The bitlines are held by sources, BL at VDD and BLB 0.2 V below it, so the sense amplifiers resolve as in a read. Q0 to Q15 carry 10 fF without the pin's kit flop, since no input path passes them. VVDD is a source at VDD, so the header's gates are loads only. Every input comes from a PWL source through sky130_fd_sc_hd__buf_2 (CLK through buf_4) with 200 ps edges, and no ideal switch, delay or source stands between the blocks.

The cells come from the netlist that signoff writes for the bench, which extracts every cell that has a layout. The replica column, the sense amplifier, the precharge and the write driver are therefore their extracted layouts, and every other cell is its schematic with the estimated wire loads of its level. The reference replica bitline is not part of this bench. The transient runs with a 200 ps step limit, trtol=1 and bypass, which kept the edges of one test edge at tt within 6 ps of a run with a 10 ps step limit.

## Test edges

One run holds a test edge for every search, 24 in all, so each step of the bisection is one ngspice run. sram16x16/pin_timing.py plans the edges and types the stimulus block of the bench (`python3 -m sram16x16.pin_timing --stimulus benches/pin_timing.sp`). It refuses a bench whose block differs from the plan.

| Edges | Sequencer before the edge | Searches | Other inputs |
| --- | --- | --- | --- |
| 4, 8 ns apart, with an RST_N pulse after each | ASLEEP | EN, setup and hold, to 1 and to 0 | CEN, WEN high |
| 3 wake edges | ASLEEP to AWAKE | none | CEN high, EN high |
| 4, 8.5 ns apart | AWAKE | CEN, setup and hold, to 0 and to 1 | WEN high (read) |
| 4, 8.5 ns apart | AWAKE | WEN and A together, setup and hold, WEN to 0 with A to row 0, WEN to 1 with A to row 15, and EN hold on two of them | CEN low |
| 2 | AWAKE | D setup and hold, D0 to D7 rising and D8 to D15 falling on the same edge, and EN setup | CEN, WEN low |

Every access edge holds CLK high for 4.5 ns, and the access ends within 3.0 ns at ss_cold. A test edge of EN from AWAKE leaves AWAKE or DRAINING, so an edge with CEN and EN high follows it to bring the sequencer back. HDR_MAIN_N falls into the main header's gates slowly (about 4 ns to 10% of VDD at ss_cold), and a wake with edges 3 ns apart at ss_cold left READY and SLEEP both high, a code outside the state table. The third wake edge therefore comes 9.5 ns after the second. At 20 MHz the edges are 50 ns apart.

A setup test holds the old level through the low phase and moves to the new level a set time before the edge. A hold test moves to the new level 3.5 ns before the edge and back to the old level a set time after it. A moves between rows 0 and 15, so all four bits move.

## Pass criteria

Each criterion is judged on the waveforms, from the CLK edge to the end of the edge's window (4.5 ns for an access edge, 2.2 ns for an asleep edge).

| Input | Passes when |
| --- | --- |
| A | the addressed wordline rises past 50% of VDD and no other rises above 10% |
| D | every latched bit of the moving half sits beyond 90% (a 1) or below 10% (a 0) of VDD from WE rising through 50% until WE falls through 50% |
| CEN | Set up low, WLEN rises above 90% of VDD and stays above 50% until SAE has risen through 50%. Set up high, WLEN stays below 10%. |
| WEN | Set up low, WE rises above 90% of VDD and stays above 50% until SAE has risen through 50%. Set up high, WE stays below 10%. CEN is low on these edges, so an edge without a whole access fails the run. |
| EN | at the end of the window the sequencer's five outputs are within 10% of the rails and give the state that the table of sequencer-design.md gives for the EN value set up |

The sequencer must be in ASLEEP or AWAKE 0.5 ns before each test edge, or the run fails.

## Search

Each search bisects the change time at the source over 7 steps, from -1.5 to 2.34 ns before the edge for setup and from -2.34 to 1.5 ns after it for hold, which leaves 30 ps. An end of the bracket is run only for a search whose steps all went one way, and a search whose ends do not fail and pass as they should has no figure and fails the run. The figure is read at the passing end of the final interval, at the pins: setup is the CLK pin's 50% crossing less the input's, hold the input's less the CLK pin's, with the worst bit for A and D. Each printed figure is the worst of its searches, both directions and, for EN, both starting states. A negative hold means that the input may change before the edge, and a negative setup that it may arrive after it.

## Results

| Figure (ns) | tt | ss_cold | ff_hot | sf_cold | fs_hot | Worst |
| --- | --- | --- | --- | --- | --- | --- |
| Setup of A | -0.078 | -0.150 | -0.073 | -0.064 | -0.111 | -0.064 (sf_cold) |
| Hold of A | 0.440 | 0.769 | 0.344 | 0.704 | 0.562 | 0.769 (ss_cold) |
| Setup of D | -0.116 | -0.150 | -0.107 | -0.094 | -0.221 | -0.094 (sf_cold) |
| Hold of D | 0.440 | 0.769 | 0.346 | 0.701 | 0.562 | 0.769 (ss_cold) |
| Setup of CEN | 0.099 | 0.192 | 0.072 | 0.137 | 0.162 | 0.192 (ss_cold) |
| Hold of CEN | 0.443 | 0.773 | 0.375 | 0.701 | 0.594 | 0.773 (ss_cold) |
| Setup of WEN | 0.014 | -0.112 | 0.014 | -0.064 | 0.010 | 0.014 (tt) |
| Hold of WEN | 0.380 | 0.710 | 0.318 | 0.644 | 0.502 | 0.710 (ss_cold) |
| Setup of EN | 0.143 | 0.274 | 0.114 | 0.217 | 0.204 | 0.274 (ss_cold) |
| Hold of EN | 0.009 | -0.008 | 0.026 | -0.033 | 0.056 | 0.056 (fs_hot) |

The holds of A, D, CEN and WEN are set by the latches, which close after WLEN has risen. At ss_cold, CLKI rises 0.19 ns after the CLK pin, WLEN 0.45 ns after it and OPEN_N 0.66 ns after it, and OPEN falls 0.98 ns after it (a run of the bench at 1 ns offsets that also saved these nets). The latch's NMOS clocked inverter, gated by OPEN, turns off last, so an input held at 0 and rising after the edge needs the longer hold: 0.71 to 0.77 ns at ss_cold against 0.18 to 0.25 ns for an input held at 1. A, D, CEN and WEN can arrive after the edge while the latches are still open, which gives the negative setups. CEN going high needs a positive setup (0.19 ns at ss_cold). ACC_N is the NAND of CLKI, DONE_N and GO, so GO must fall before CLKI rises, or WLEN starts to rise. The largest setup of EN is from ASLEEP, where EN reaches the flops through the clock gate's latch.

## Run

`make pin-timing`, which runs `signoff sim benches/pin_timing.toml pin_timing --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2 --out build/studies/pin-timing`, ran on 2026-12-24 from 05:43 to 06:36 UTC, two corners at a time, and every search bracketed its edge. Each corner took 7 runs.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| CPU (min) | 19.9 | 18.2 | 17.2 | 16.8 | 17.7 |

The five corners took 90 CPU minutes, about 2.5 CPU minutes a run of about 3900 time points on about 2200 devices. benches/pin_timing.toml includes signoff/sram.toml and adds the bench, so CI, which runs only signoff/*.toml, does not run it. Each run's deck and log stay in its folder under build/studies/pin-timing/spec/pin_timing, and its waveforms are deleted once judged.
