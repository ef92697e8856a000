# Transient step control

ngspice limits the transient step to the fourth argument of `.tran` (or to the smaller of the print step and a fiftieth of the run when it is left out) and within that limit chooses the step by its truncation-error estimate, scaled by the option trtol (7 by default). On the edges that the benches time, the estimate lets the step grow too far: the whole-macro benches' limit of 500 ps moved the read-path deck's WL to SAE by up to 11% against a 5 ps run. Every timing figure that needs precision therefore comes from a deck whose step control was compared with a 5 ps run at ss_cold and ff_hot. The whole-macro benches keep the 500 ps limit, which their CPU time needs, and their error against a 5 ps run is stated beside their figures; wake adds trtol 1 since a long step flipped a bitcell in its solution (doc/notes/wake-step-flip.md).

| Deck | Step control | Figures it times | Error against a 5 ps run, ss_cold / ff_hot |
| --- | --- | --- | --- |
| benches/replica_chain.sp | `.tran 5p 64n`, a 5 ps limit | WL to SAE at the four codes | the reference itself |
| benches/mc.sp | 10 ps limit | SAE delay at the four codes, the reference's SAE delay | at most 0.03% / 0.36% |
| benches/model_readpath.sp (model bench's block runs) | 10 ps limit | CLK to WL, WL to SAE at the four codes, SAE to Q, bitline slope | at most 0.04% / 0.24% on the times, 0.45% / 0.84% on the slope |
| benches/model_macro.sp (model bench's transistor run) | 500 ps limit, trtol 1 | access of each timed read | at most 0.87% / 0.87% |
| benches/wake.sp | 500 ps limit, trtol 1 (doc/notes/wake-step-flip.md) | wake-up, first access, retention, sleep current | not compared with a 5 ps run |
| rw, active | 500 ps limit, default trtol | access, active current | 2.2% to 6.7% / 7.1% to 8.6% late on the access, measured on the model bench's sequence (see below); rw itself was not run at 5 ps |

## Short decks

The comparisons were run on 2026-12-24 by rewriting the step of the deck that signoff wrote for a run (`signoff sim signoff/sram.toml mc --corner ss_cold,ff_hot --samples 0` and `model`) and running ngspice on the copy in the same folder, so the models, options and netlist were signoff's own. The mc comparison was made on commit bae4897 (the replica column with the earlier NAND trim gates, drawn and extracted) and the block-run comparison on commit cc9b37f plus the 10 ps deck; the decks' structure and step control are the same in the present tree.

| Deck, corner | Figure | 5 ps | 10 ps | 20 ps | 50 ps |
| --- | --- | --- | --- | --- | --- |
| mc, ss_cold | SAE at 00 / 11 (ns) | 1.3507 / 1.3488 | 1.3507 / 1.3489 | 1.3527 / 1.3510 | 1.3638 / 1.3638 |
| mc, ff_hot | SAE at 00 / 11 (ns) | 0.5033 / 0.4781 | 0.5044 / 0.4798 | 0.5068 / 0.4831 | 0.5220 / 0.5010 |
| mc, ff_hot | reference SAE (ns) | 0.3582 | 0.3590 | 0.3606 | 0.3652 |
| read path, ss_cold | WL to SAE at 00 / 11 (ns) | 1.2553 / 1.2568 | 1.2557 / 1.2573 | | |
| read path, ss_cold | CLK to Q (ns) | 2.7086 | 2.7093 | | |
| read path, ff_hot | WL to SAE at 00 / 11 (ns) | 0.4856 / 0.4639 | 0.4865 / 0.4650 | | |
| read path, ff_hot | CLK to Q (ns) | 1.0937 | 1.0956 | | |

At a 20 ps limit mc's SAE delay at ff_hot was 1.3% late at code 01, and at 50 ps 3.7% at code 00, which is more than a trim step there. A 10 ps limit is the coarsest that keeps every figure within 1%, and it took about 95 s a sample against about 200 s at 5 ps. The 500 ps limit that the block deck used before gave WL to SAE 1.3012 ns at code 00 and 1.3997 ns at code 11 at ss_cold, 3.7% and 11% late, and a trim step of the wrong sign.

## Whole-macro runs

A 5 ps run of rw's 1215 ns sequence would take about six hours, so the whole-macro step control was compared on the model bench's transistor run instead: the same macro netlist, header and kit cells, a write and a read of the same row and of another row at code 00 and again at code 11, 245 ns in all. The run folders were those that `signoff sim signoff/sram.toml model --corner ss_cold` and `--corner ff_hot` wrote on 2026-12-24 from commit 6700603 (drawn core extracted, switched trim rows). Copies of their macro deck were run by ngspice with only the `.tran` step limit and the trtol option changed, one thread each, and each read's access was measured by sram16x16.rw as the model bench measures it. "rw's control" is the 500 ps limit with ngspice's default trtol of 7, as rw and active run; the model bench's own run and wake add trtol 1.

| Step control | ss_cold reads at 00 (same row, other row), 11 (same, other) (ns) | Largest error, ss_cold | ff_hot reads (ns) | Largest error, ff_hot | Time points | Wall time, one thread |
| --- | --- | --- | --- | --- | --- | --- |
| 5 ps limit (reference) | 2.7585, 2.6705, 2.2489, 2.1613 | | 1.1064, 1.0954, 0.9124, 0.9005 | | 49,213 | 38 min |
| 50 ps, trtol 1 | 2.7723, 2.6786, 2.2639, 2.1755 | +0.67% | 1.1109, 1.1005, 0.9181, 0.9062 | +0.63% | 5,567 / 5,951 | 7.1 to 7.5 min |
| 100 ps, trtol 1 | 2.7625, 2.6814, 2.2654, 2.1775 | +0.75% | 1.1120, 1.1011, 0.9196, 0.9081 | +0.84% | 3,602 / 3,868 | 5.6 to 6.4 min |
| 500 ps, trtol 1 (model bench) | 2.7644, 2.6749, 2.2684, 2.1763 | +0.87% | 1.1122, 1.1017, 0.9203, 0.9071 | +0.87% | 2,358 / 2,299 | 4.4 min |
| 500 ps, default trtol (rw's control) | 2.8186, 2.7403, 2.3880, 2.3064 | +6.71% | 1.1891, 1.1849, 0.9910, 0.9643 | +8.61% | 1,170 / 1,216 | 2.2 to 2.7 min |

The model bench's transistor run is within 1% of the 5 ps run on every timed read at both corners, so its step control stands. rw's control makes every read late: at code 00, at which rw reads, by 2.2% and 2.6% at ss_cold and 7.5% and 8.2% at ff_hot, and at code 11 by 6.2% to 8.6%. The error lies on the safe side of the access limit. rw and active keep it, because trtol 1 doubles their time points (a rw run took 14 to 17 minutes in the closing CI run of commit 95f5c53), and their access figures are stated with this error beside them. The comparison was made on the model bench's sequence, not on rw's: rw's error is taken to be that of the model bench's code 00 reads under rw's control, which use the same circuit and the same kind of read.

