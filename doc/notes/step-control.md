# Transient step control

ngspice limits the transient step to the fourth argument of `.tran` (or to the smaller of the print step and a fiftieth of the run when it is left out) and within that limit chooses the step by its truncation-error estimate, scaled by the option trtol (7 by default). On the edges that the benches time, the estimate lets the step grow too far: the whole-macro benches' limit of 500 ps moved the read-path deck's WL to SAE by up to 11% against a 5 ps run. Every timing figure that needs precision therefore comes from a deck whose step control was compared with a 5 ps run at ss_cold and ff_hot. The whole-macro benches keep the 500 ps limit, which their CPU time needs, and their error against a 5 ps run is stated beside their figures.

| Deck | Step control | Figures it times | Error against a 5 ps run, ss_cold / ff_hot |
| --- | --- | --- | --- |
| benches/replica_chain.sp | `.tran 5p 64n`, a 5 ps limit | WL to SAE at the four codes | the reference itself |
| benches/mc.sp | 10 ps limit | SAE delay at the four codes, the reference's SAE delay | at most 0.03% / 0.36% |
| benches/model_readpath.sp (model bench's block runs) | 10 ps limit | CLK to WL, WL to SAE at the four codes, SAE to Q, bitline slope | at most 0.04% / 0.24% on the times, 0.45% / 0.84% on the slope |
| benches/model_macro.sp (model bench's transistor run) | 500 ps limit, trtol 1 | access of each timed read | see below |
| rw, wake, active | 500 ps limit | access, wake-up, currents | see below |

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
