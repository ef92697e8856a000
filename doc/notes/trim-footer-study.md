# Trim rows on the stage wordline

In this scheme every row of a stage, the stage row and its three trim rows, has its access gates on the stage wordline, and the static trim bit decides whether a trim row conducts read current. There are no trim wordlines and no trim gates on a wordline. The chosen cell, replica_trim_switch, is the replica row with one nmos switch between each bitline and its access device and the pull-down gates on the trim bit. The study below compared it with other ways on the schematic, in copies of the column that replaced the transmission-gate trim rows (Trim wordlines through transmission gates). The column now uses it for the three trim rows of every stage, and the stage row stays replica_row. Its drawn and extracted figures follow the study.

An enabled row (TRIM high) reads through switch, access device and pull-down, so it conducts whenever the stage wordline is high. In an idle row (TRIM low) the switches and the pull-downs are off. Its inner nodes float, but the only path from them to the replica bitline is a switch whose gate is at 0 V, which stays off whatever level they reach, so an idle row can neither act as a source follower into the bitline nor dump charge into it or draw charge from it. The bitline sees each switch's drain, which has the size of the access drain that it replaces, so every stage bitline keeps the junction load of the column before the transmission gates. An idle access device has no driven source or drain, so it loads the stage wordline less than an enabled one.

## Devices of replica_trim_switch

| Device | Size (um) | Reason |
| --- | --- | --- |
| M5, M6, access, gate WL | 0.42/0.15 | as in the stage row and the bitcell |
| M3, M4, pull-down, gate TRIM | 0.84/0.15 | as in the stage row, and off in an idle row, so that its access devices form no channel to a held node |
| M7, M8, trim switch, gate TRIM | 0.42/0.15 | a drain on the replica bitline equal to the access drain, so each stage bitline keeps its scaling to the real bitline (0.84 um slowed code 00 by 82 ps at ss_cold with the pull-downs at VDD) |
| M1, M2, pull-up, gate VDD | 0.42/0.15 | kept as drawn in the bitcell and off |

An enabled trim row has three devices in series against two in the stage row, so it carries somewhat less current than the stage row, and the codes are not exactly 4, 6 and 8 equal read paths per stage. In a layout the switch is a second poly line across the access diffusion between the bitline contact and the access gate, with the TRIM line running along the row beside the wordline. It is drawn so in layout/replica_trim_switch.tcl.

## Variants

| Variant | Cell | Idle row |
| --- | --- | --- |
| Pull-down gates on the trim bit | replica_trim_row | Pull-downs off. The bitcell's pull-ups, gated by RPRE_N behind a pmos on TRIM, lift Q and QB to VDD while the replica bitlines are precharged. |
| Footer | replica_trim_footer | Pull-down gates at VDD and their sources on a footer nmos (3.36/0.15, four fingers, to add half a pull-down's drop) on TRIM, with the same precharge of Q and QB. |
| Bitline switch, pull-downs at VDD | replica_trim_switch at commit 22255c3 | Switches off, inner nodes held at 0 V through the access devices and pull-downs. |
| Bitline switch, pull-downs on the trim bit | replica_trim_switch at commit 8a0ac46 | Switches and pull-downs off, inner nodes floating behind the switches. |

The precharge of the first two variants was added so that an idle row's inner nodes start every read at a known level and are never driven during a read.

## Results

The variant cells, their column netlists and benches/trim_rows.toml were removed from the tree when the switch was adopted and remain at commit 4f75a28, where every run of this section can be repeated.

Every figure is from the schematic chain, one 64 ns transient with the four codes in turn at `.tran 5p 64n` (the 5 ps reference step), run on 2026-12-24. The benches are the variant copies of the replica_chain deck listed in benches/trim_rows.toml, which includes signoff/sram.toml and adds the new cells and benches. The transmission gate row at ss_cold was run again on this branch with `signoff sim signoff/sram.toml replica_chain --schematic --corner ss_cold` and gave the same figures as that note. Its ff_hot row and the before figures (0.936 ns and 0.356 ns at code 00) are quoted from Trim wordlines through transmission gates, section Results.

| Variant and run | Corner | 00 / 01 / 10 / 11 (ns) | Smallest step (ps) | 00 to 11 | Code 00 against before |
| --- | --- | --- | --- | --- | --- |
| Transmission gates, replica_chain | ss_cold | 0.958 / 0.890 / 0.894 / 0.921 | -27.5 | -3.8% | +2.4% |
| Transmission gates, quoted | ff_hot | 0.357 / 0.308 / 0.291 / 0.287 | +4.8 | -19.6% | +0.2% |
| Pull-down gates, replica_chain_pulldown | ss_cold | 1.277 / 0.790 / 0.624 / 0.540 | 83.7 | -57.7% | +36.4% |
| Pull-down gates, replica_chain_pulldown | ff_hot | 0.401 / 0.271 / 0.224 / 0.200 | 24.7 | -50.2% | +12.7% |
| Footer, replica_chain_footer | ss_cold | 1.295 / 0.816 / 0.642 / 0.554 | 88.5 | -57.2% | +38.4% |
| Footer, replica_chain_footer | ff_hot | 0.401 / 0.277 / 0.230 / 0.204 | 25.3 | -49.0% | +12.6% |
| Switch, pull-downs at VDD, replica_chain_switch at 22255c3 | ss_cold | 0.957 / 0.770 / 0.690 / 0.640 | 50.7 | -33.2% | +2.3% |
| Switch, pull-downs at VDD, replica_chain_switch at 22255c3 | ff_hot | 0.363 / 0.289 / 0.258 / 0.239 | 19.2 | -34.2% | +2.0% |
| Switch, pull-downs on TRIM, replica_chain_switch at 8a0ac46 | ss_cold | 0.936 / 0.758 / 0.684 / 0.639 | 45.9 | -31.8% | 0.0% |
| Switch, pull-downs on TRIM, replica_chain_switch at 8a0ac46 | ff_hot | 0.350 / 0.283 / 0.256 / 0.238 | 18.1 | -31.9% | -1.7% |

The runs were `signoff sim benches/trim_rows.toml BENCH --schematic --corner ss_cold,ff_hot -j 2`, the pull-down and footer rows on the tree of commit 8a0ac46, whose benches and cells of those variants are those of 22255c3. The figure in the column "Code 00 against before" compares with 0.936 ns at ss_cold and 0.356 ns at ff_hot. The steps of the recommended variant are 177.5, 73.8 and 45.9 ps at ss_cold and 67.4, 26.2 and 18.1 ps at ff_hot, from 00 to 01, 01 to 10 and 10 to 11. Its longest reset over the four codes (RPRE_N falling to SAE falling) is 2.30 ns at ss_cold and 1.03 ns at ff_hot, against 2.49 ns at ss_cold for the transmission gates, and every replica bitline is back at VDD before each following access.

Each stage's lowest bitline at code 00 and the current that an idle trim row carries, from the same runs:

| Variant | Corner | Lowest RBL1 / RBL2 / RBL3 / RBL4 (mV) | Peak current of an idle row | Charge through an idle stage 2 row before RBL2 reaches half the rail |
| --- | --- | --- | --- | --- |
| Switch, pull-downs on TRIM | ss_cold | 0.16 / 0.16 / 0.17 / 0.18 | below 1 fA | below 1e-16 fC |
| Switch, pull-downs on TRIM | ff_hot | 0.60 / 0.61 / 0.62 / 0.63 | 16 pA | below 1e-10 fC |
| Pull-down gates | ss_cold | 0.16 / 0.17 / 0.18 / 0.20 | 29.4 uA | below 1e-5 fC |
| Pull-down gates | ff_hot | 0.65 / 0.66 / 0.67 / 0.68 | 70.0 uA | 0.10 fC |
| Footer | ss_cold | 0.16 / 0.17 / 0.19 / 0.21 | 30.0 uA | below 1e-5 fC |
| Footer | ff_hot | 0.65 / 0.66 / 0.67 / 0.68 | 74.1 uA | 0.11 fC |

Every stage bitline falls to the rail at code 00 in every variant, so no idle row holds a bitline up as in finding 1 of the design review of the architecture. The current of an idle row is the sum of the magnitudes through its two bitline-side devices (the switches, or the access devices of the other variants) from 2 to 7 ns, that is through the whole access at code 00. In the pull-down and footer variants it flows after the bitline has passed half the rail, which is why the charge before that point is small while the delay grows.

## Sleep

`signoff sim benches/trim_rows.toml replica_chain_switch_sleep --schematic --corner ff_hot --at code=0,3 -j 2`, and the same at ss_cold, ran the replica_sleep deck on the recommended variant: the replica NAND and driver on VVDD, VVDD held at 0 V for 200 ns and then ramped to VDD in 40 ns, SLEEP high and RPRE_N low throughout.

| Corner, code | Lowest RBL, sleep and ramp (V) | Highest replica or stage wordline, sleep / ramp (mV) | Largest trim switch current (pA) | VDD current, sleep / ramp (nA) |
| --- | --- | --- | --- | --- |
| ff_hot, 00 | 1.95 | 0.36 / 0.74 | 0.4 | 973 / 973 |
| ff_hot, 11 | 1.95 | 0.36 / 0.74 | 13.8 | 1059 / 1059 |
| ss_cold, 00 | 1.50 | below 0.01 / 0.87 | below 0.01 | 0.18 / 0.17 |
| ss_cold, 11 | 1.50 | below 0.01 / 0.87 | below 0.01 | 0.24 / 0.23 |

The VDD current includes the kit buffers that hold SLEEP, RPRE_N and the trim bits, and the 86 nA more at code 11 at ff_hot is the leakage of the enabled rows, whose switches are on. A trim row can conduct only while its stage wordline is high, and every stage wordline stays low or clamped through sleep and the ramp, so no row conducts, at any code. The scheme has no trim wordline that could rise in sleep, which was the concern of finding 29 of the same review.

## Verdict of the schematic study

The bitline switch with the pull-downs on the trim bit meets every aim on the schematic. The codes are monotonic at both corners, the smallest step is 45.9 ps at ss_cold and 18.1 ps at ff_hot, 00 to 11 is 32% at both corners, code 00 is 0.936 ns at ss_cold, the same as before the transmission gates, and an idle row carries at most 16 pA. The pull-down gate and footer variants move the codes strongly but miss the code 00 aim by 36% and 38% at ss_cold, and are not recommended.

## Drawn and extracted

The scheme replaces the transmission gates in the product. replica_trim_switch is drawn at the replica row's pitch (layout/replica_trim_switch.tcl, Replica column and reference layout), rows 0 to 2 of every stage are trim rows, and each trim row's bit runs on metal1 along its row edge. The first extracted run put code 00 at 1.408 ns at ss_cold, over the 1.4 ns row (see Failures met below), so the stage inverter's pmos was widened from 4.0 um to 4.8 um. The figures below are from `signoff run signoff/replica_chain.toml` on 2026-12-24 on the present layout, every cell of the bench simulated from its extracted netlist, one 64 ns transient at the 5 ps reference step. The run gave SIGNOFF PASS with DRC and LVS clean on all ten cells and the planted stage cut caught.

| Corner | 00 / 01 / 10 / 11 (ns) | Steps 00-01 / 01-10 / 10-11 (ps) | 00 to 11 | Longest reset (ns) |
| --- | --- | --- | --- | --- |
| tt | 0.706 / 0.535 / 0.459 / 0.417 | 171.3 / 75.5 / 42.6 | -41.0% | 1.667 |
| ss_cold | 1.394 / 1.080 / 0.938 / 0.859 | 313.1 / 142.3 / 79.1 | -38.4% | 3.342 |
| ff_hot | 0.514 / 0.390 / 0.336 / 0.306 | 123.6 / 54.0 / 30.7 | -40.5% | 1.252 |

Code 00 is 1.394 ns at ss_cold against 1.392 ns with the transmission gates in the same kind of run (a run of the tree of commit 99d058f on 2026-12-24), 0.1% slower, and the codes fall monotonically at every corner. The steps are compared with the chain's sigma in the trim sweep (Trim sweep).

`signoff sim signoff/sram.toml replica_caps --corner ss_cold` on the present tree gave Cs = 30.76 fF on stage 2's bitline and Cref = 45.41 fF on the reference, so Co = 16.11 fF and a bitline term of 0.479, against Cs = 25.99 fF, Cref = 44.16 fF, Co = 7.81 fF and 0.416 on the tree of commit 99d058f. The deck averages two bias points, VDD and half of VDD. At VDD Cs is 31.00 fF against 29.54 fF and Cref 49.01 fF against 48.36 fF, so Co moved from 10.7 fF to 13.0 fF. At half of VDD the stage bitline sits at the stage inverter's switching threshold (the next stage wordline was at 0.98 V in the operating point against 0.91 V with the transmission gates), and Cs there is 30.52 fF against 22.44 fF, most of the change. Copies of both decks swept the bias of the stage and reference bitlines:

| Bias, fraction of VDD | 1.0 | 0.8 | 0.6 | 0.55 | 0.5 | 0.45 | 0.3 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Cs, switched trim rows (fF) | 31.00 | 30.32 | 31.08 | 33.76 | 30.52 | 22.68 | 23.77 |
| Cs, transmission gates (fF) | 29.54 | 28.91 | 29.58 | 30.70 | 22.44 | 21.03 | 22.11 |

Away from the threshold the stage bitline carries 1.4 to 1.7 fF more than before at every bias, part of it the larger stage pmos. Between 0.55 and 0.45 of VDD its capacitance falls by about 8 fF as the stage inverter's input passes its threshold, and the deck's half-rail point lies on that fall, where a shift of the threshold by a few millivolts moves Cs by several femtofarads. The half-rail point now lands on the high side of the fall, where it landed on the low side before. A run with the stage pmos set back to 4.0 um in the extracted netlist gave 29.85 fF at half of VDD, so the pmos alone does not move it back. Co from this deck is therefore not where it was. The bitline term that it feeds is an estimate of the sigma ratio, and the mc bench measures the ratio itself (Trim sweep), 0.504 at code 00 against 0.548 before.

`signoff sim signoff/sram.toml replica_sleep --corner ff_hot,ss_cold` on the extracted column at code 11, with the replica NAND and driver on VVDD, VVDD held at 0 V for 200 ns and then ramped to VDD in 40 ns, gave every replica bitline at VDD (1.95 V and 1.50 V) through sleep and the ramp, a highest replica or stage wordline of 0.40 mV in sleep and 0.77 mV in the ramp at ff_hot and 0.87 mV in the ramp at ss_cold, and 1.17 uA from VDD at ff_hot, most of it the kit buffers that hold SLEEP, RPRE_N and the trim bits.

## Failures met

Drawn column, code 00 at 1.408 ns at ss_cold. The first extracted run of the drawn switched rows gave 1.4077 ns against the row's 1.4 ns, 15.6 ps more than the transmission gates. Each stage took about 4 ps more (409, 282, 282 and 267 ps against 405, 278, 278 and 263 ps), because every stage wordline now carries the six idle trim access gates and the metal1 to each trim row. A copy of the extracted deck with the stage pmos widened gave 1.383 ns at 4.8 um and 1.373 ns at 5.6 um, and one with the SAE driver's first nmos at 3.0 um gave 1.399 ns. The stage pmos is now six fingers of 0.8 um, 4.8 um, which drew to 1.394 ns.

Pull-down gates and footer, code 00 36% slower at ss_cold. The precharge lifts an idle row's Q and QB to VDD (1.49 V at ss_cold, and 2.07 V at ff_hot after RPRE_N's rising edge couples into them through the pull-up gates). During the read they float. Once the stage bitline has fallen a threshold below the wordline, which at ss_cold is close to the stage inverter's trip point, the six idle nodes of a stage discharge into the bitline through their access devices, at up to 29 uA for each row. The stage 2 delay grew from 176 ps with the transmission gates to 258 ps. The footer adds its own floating node to Q and QB and is slightly worse. The cause is a floating inner node connected to the bitline by an access device that the stage wordline turns on, whatever level that node is precharged to, so the fix was to put the trim device between the bitline and the access device.

Bitline switch with the pull-downs at VDD, code 00 2.3% slower at ss_cold. With the pull-downs on, an idle row's access devices form a channel to a node held at 0 V, so each stage wordline carries eight full access gates at every code, against two in the column before the transmission gates. Turning the pull-downs off with the trim bit recovered 21 ps at ss_cold.

## Scratch runs

These were run at ss_cold with ngspice directly under build/scratch, on copies of the run decks that signoff wrote for the variants above, with signoff's start-up file and the same 5 ps step. The switch variant with pull-downs at VDD was first built this way, and signoff's later run of its cell gave the same figures to the picosecond. Rows marked "first access" ran only 8 ns, so they give code 00 alone.

| Change | 00 / 01 / 10 / 11 (ns) |
| --- | --- |
| Pull-down variant without the precharge devices, Q and QB starting at 0 V, first access | 0.976 |
| Pull-down variant with the idle rows' access gates at VSS, so that nothing of the trim rows is on the wordline, first access | 0.879 |
| Pull-down variant with the idle rows' access drains on VDD instead of the bitline, first access | 0.841 |
| Switch variant with pull-downs at VDD and 0.84 um switches | 1.039 / 0.806 / 0.719 / 0.669 |
| Switch variant with pull-downs at VDD and one 0.42 um switch for both access devices of a row | 0.912 / 0.765 / 0.691 / 0.640 |

Without the precharge an idle Q starts a read at whatever level the previous reset and leakage left, and at 0 V it takes about 0.8 fC from the bitline as the wordline rises, so that variant was not pursued. The second row is the floor for any scheme that keeps six trim drains on each stage bitline, with nothing of the trim rows on the stage wordline. The recommended variant is 57 ps above it, which is the cost of the six idle access gates on each stage wordline, and about what the trim gates' inputs cost before the transmission gates. The third row shows that those six drains on each stage bitline are worth 38 ps at code 00. The single switch is faster at code 00 because the stage bitline then carries five drains instead of eight, which breaks the scaling to the real bitline that the sigma ratio relies on, so two switches were kept.
