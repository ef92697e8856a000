# Logic bench

The logic bench checks the function of the macro's real-number model (model/sram16x16.sv) with the wake sequencer inside it. `python3 -m sram16x16.logic_bench` compiles two Icarus testbenches, benches/logic_tb.sv and benches/reset_tb.sv, each once with the sequencer's RTL (rtl/wake_sequencer.sv) and once with its synthesised netlist (build/rtl/wake_sequencer.v, from `make rtl`). Every compile uses `iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1` with the kit's primitives.v and sky130_fd_sc_hd.v, as flow/rtl.mk does for the sequencer's own testbench. The four runs go to $SIGNOFF_DIR, or to the folder given with --out.

| Run | Testbench | Sequencer | Counts printed |
| --- | --- | --- | --- |
| logic_rtl | logic_tb.sv | rtl/wake_sequencer.sv | checks, failures |
| logic_netlist | logic_tb.sv | build/rtl/wake_sequencer.v | checks, failures |
| reset_rtl | reset_tb.sv | rtl/wake_sequencer.sv | checks, failures, reset_unknowns |
| reset_netlist | reset_tb.sv | build/rtl/wake_sequencer.v | checks, failures, reset_unknowns |

The bench prints `checks`, `failures` and `reset_unknowns`, each summed over the runs that print it. Every run must print each of its counts exactly once as a whole number, and a run with no check fails. The bench exits with status 1, and prints no figure, when a tool or source is missing, the netlist is missing or older than the RTL, a compile fails, vvp exits non-zero, or vvp prints an ERROR or FATAL message. A mismatch found by a testbench is not an error of the bench. It only raises `failures`, which the rows logic_bench and logic_reset judge.

## Self-checking testbench

The model's parameters in logic_tb are the budgets of the architecture's budget table, not figures of any block run. The testbench checks function only, and none of its counts depends on them.

| Parameter | Value |
| --- | --- |
| VDD | 1.8 V |
| T_CLK_WL | 1.5 ns |
| T_WL_SAE_0 to T_WL_SAE_3 | 1.4 ns at every code |
| BL_SLOPE | 2.0 V/ns, full swing 0.9 ns after WL |
| SA_OFFSET | 10 mV |
| T_SAE_Q_RISE, T_SAE_Q_FALL | 1.0 ns |

The clock period is 15 ns and every input is launched 2 ns after a rising edge. Each access is therefore sampled at the following edge, and its read data is on Q 3.9 ns after it. After every edge that samples inputs from the testbench, Q and the five sequencer outputs (READY, dut.sleep, dut.header_weak_n, dut.header_main_n, dut.discharge) are compared 12 ns after the edge with the values that the state table of sequencer-design.md and the operation of the architecture give. Q is expected to keep the last read's word through writes, idle cycles, refused writes and sleep. Idle cycles drive CEN at 1 with A and D unknown, so an idle cycle that the model took as an access would corrupt the memory and show in a later read. Reads drive D with the inverse of the expected word, so a read that returned D fails.

| Case | What is checked |
| --- | --- |
| Reset and wake-up | ASLEEP and Q = 0 under reset and after release with EN at 0, then WEAK_ON, MAIN_ON and AWAKE at edges 1 to 3 after EN is sampled at 1, with Q still 0 |
| Data | a distinct word in every row and its inverse, written and read back |
| March C- | up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, down r0 over the 16 rows with words of all zeros and all ones, every read checked, so every bit is written and read in both states |
| Refused accesses | writes refused at edges 1, 2 and 3 of a wake-up do not land, and reads refused at edges 1 and 3 give X on all 16 bits of Q; the first access at edge 4 is accepted |
| Sleep entry in flight | a write and, in a second sleep entry, a read accepted at the edge that samples EN at 0 both complete; READY falls at that edge, SLEEP rises at the next and the headers turn off at the one after; a write and a read one edge later are refused |
| EN low for one, two and three edges | DRAINING, then AWAKE at the next high sample after one low edge; DRAINING and MAIN_ON, then AWAKE after two; DRAINING, MAIN_ON and ASLEEP, then a full wake-up after three; the access at the edge where READY returns is refused and the next one is accepted |
| Retention | one-hot words in all 16 rows, and then their inverses, read back after six sampled low edges and a full wake-up |
| Reset while awake | RST_N falls 1 ns after a read is accepted; Q is 0 2 ns later, before the read would have landed, the read lands on the cleared latches, the state is ASLEEP, a write under reset does not land, and all 16 rows read back after release and wake-up |
| Trim codes | reads at every code on the main instance |
| Split below the offset | a second instance with BL_SLOPE 8 mV/ns and WL to SAE of 1.4, 1.2, 1.0 and 0.8 ns splits 11.2, 9.6, 8.0 and 6.4 mV, so code 00 reads its data and codes 01, 10 and 11 give X on all 16 bits |
| Refusal count | dut.refused and the second instance's count equal the number of refused accesses that the testbench made |

Both instances share every input. A guard ends the run with $fatal after 5998 edges, well beyond the 439 that the testbench needs.

Icarus loses the automatic variables of a task's join_none thread once the task has returned. The expected values are therefore kept in arrays indexed by edge number and compared by one always block, rather than by a thread forked for each access.

## Reset test

reset_tb has two instances that start with every flop, the clock gate's latch and Q unknown. The reset of the first is 0 from time zero, and the reset of the second is unknown until it falls at 20 ns. Both resets are held over at least two clock edges with EN at 0 and the clock running, and are released together at 45 ns, mid-cycle. The outputs are sampled under reset, 1 ns after release, at four edges with EN at 0, and at the three edges of the wake-up that follows and one edge later. Each of the 21 output bits (Q[15:0], READY, SLEEP, HDR_WEAK_N, HDR_MAIN_N, DISCHARGE) that is X or Z at a sample adds one to `reset_unknowns`. A known output that differs from Q = 0 and the expected state adds one to `failures`.

A reset held low from time zero gives no edge. The kit's flop models take it at once, but the RTL's flops, which wait for a negative edge of RST_N or a rising edge of the gated clock, take it only at the first clock edge. The test keeps the clock running for that reason. Without a clock during such a reset, the RTL stays unknown after release.

## Model change

With the model as it was, the reset test gave reset_unknowns = 160 on each of reset_rtl and reset_netlist. Every bit of Q on the instance whose reset is low from time zero stayed X at every sample, because Q was cleared by `always @(RST_N)`, which waits for a change that never comes. The block now takes the level of RST_N once at time zero and then waits for each change. Both reset runs then give 0, and the model bench's own testbench (benches/model_tb.sv) gives the same list of Q changes as before on the tt block figures.

## Planted fault

tests/faults/sequencer_early_ready.patch makes READY's next-state term of rtl/wake_sequencer.sv take HDR_WEAK_N in place of HDR_MAIN_N. READY then rises at edge 2 of a wake-up, one edge early and while SLEEP is still 1, and an access is accepted at edge 3. The fault's build is `make rtl`, so that the netlist runs carry the fault as well.

## Results

The figures below are from the runs named in each column. The clean figures are the same from `signoff sim` with a scratch configuration that includes signoff/sram.toml and adds the bench, run at tt. The faulted figures are from a copy of the project with the patch applied and `make rtl` run, and `signoff run --only spec,faults` on the same kind of configuration reported the fault caught by logic_bench.

| Run | Checks | Failures, clean | reset_unknowns, clean | Failures, fault | reset_unknowns, fault |
| --- | --- | --- | --- | --- | --- |
| logic_rtl | 889 | 0 | | 30 | |
| logic_netlist | 889 | 0 | | 30 | |
| reset_rtl | 20 | 0 | 0 | 2 | 0 |
| reset_netlist | 20 | 0 | 0 | 2 | 0 |
| Bench | 1818 | 0 | 0 | 64 | 0 |

The first failure under the fault is at edge 2 of the first wake-up, where the outputs are 11000 against MAIN_ON (01000). The write refused at edge 3 then lands, and a read refused at edge 3 returns data instead of X.

Each check was also tried against single edits of the model and the RTL, each compiled in place of the original and run through both testbenches on the RTL. Every edit below raised `failures` or `reset_unknowns` in at least one testbench.

| Edit | logic_tb failures | reset_tb failures, unknowns |
| --- | --- | --- |
| write lands while not READY | 36 | 0, 0 |
| refused read keeps Q | 9 | 0, 0 |
| READY sampled 1.1 ns after the edge | 41 | 0, 0 |
| a write changes Q | 168 | 0, 0 |
| reset keeps Q | 26 | 0, 320 |
| reset clears the memory | 35 | 0, 0 |
| no offset check on the split | 6 | 0, 0 |
| A[3] ignored on writes | 342 | 0, 0 |
| A[0] ignored on reads | 176 | 0, 0 |
| bit 7 reads 0, bit 12 reads 1 | 189, 217 | 0, 0 |
| D[0] and D[1] swapped on writes | 97 | 0, 0 |
| Q cleared when SLEEP rises | 50 | 0, 0 |
| every row, or row 9 alone, lost when the headers turn off | 150, 12 | 0, 0 |
| refusals not counted | 1 | 0, 0 |
| trim code 01 or 11 taking code 00's delay | 2, 2 | 0, 0 |
| a read in flight at reset lands its data | 8 | 0, 0 |
| the access at the edge that samples EN at 0 refused | 11 | 0, 0 |
| CEN ignored | 90 | 0, 256 |
| sequencer: READY one edge early, or one edge late | 30, 30 | 2, 0 |
| sequencer: headers off after two low samples | 20 | 0, 0 |
| sequencer: SLEEP rising with the fall of READY | 29 | 0, 0 |
| sequencer: DISCHARGE never on | 20 | 0, 0 |

The March C- runs with words of all zeros and all ones, so it cannot see coupling between two bits of one word. The distinct-word, one-hot and inverse passes show swapped or stuck bits and wrong rows. The bench does not check that the sequencer's clock gate stays closed in sleep, which the sequencer's own testbench (tests/rtl/wake_sequencer_tb.sv) does, and it judges no timing.
