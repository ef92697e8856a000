# Model bench and its agreement with the transistors

The model bench (`python3 -m sram16x16.model_bench`, bench `model` in signoff/sram.toml) runs at each corner in three steps. A read-path block deck (benches/model_readpath.sp, typed out by benches/make_model_readpath.py) reads row 0 from the CLK pin through the clock buffer, the input latches, the access control, the decoder, the replica chain at each trim code and two columns with their output latches, and gives CLK to WL, WL to SAE at the four codes, the bitline slope and SAE to Q of a rising and of a falling bit. The sense amplifier's offset comes from benches/offset.sp. These figures become the parameters of model/sram16x16.sv, which Icarus runs on the sequence of the transistor run (a wake-up on 15 ns edges; at code 00 a write of FFFF to row 6 and a read of it in the next cycle, then a write of FFFF to row 12 and a read of row 9, which holds 0; TRIM set to 11 and the same pattern on rows 5, 10 and 3; every read follows a write and moves every bit of Q). The macro then runs on transistors (benches/model_macro.sp, 500 ps step limit with trtol 1, within 0.87% of a 5 ps run, doc/notes/step-control.md) on the same sequence. The bench prints the worst access and the model's error at each code (access_code0_ns, access_error_code0_pct, access_code3_ns, access_error_code3_pct) and holds the worse of the two errors, access_error_pct, to the limit. It leaves the parameter set it wrote in the run folder as model_parameters_<corner>.svh: a set holds only at its own corner. The block decks carry their own estimates of the macro's top-level wires, so a slip in spice/sram16x16.spice moves only the transistor run (the planted fault tests/faults/sae_wire_units.patch).

## Results

From the closing CI run of commit 5aeab78 (`signoff run signoff/sram.toml`, bench model at the five corners, drawn core extracted in both the block runs and the macro). Times in ns, errors in percent of the transistors' access.

| Corner | CLK to WL | WL to SAE, codes 00 / 01 / 10 / 11 | SAE to Q rise / fall | Code 00: model / transistors / error | Code 11: model / transistors / error |
| --- | --- | --- | --- | --- | --- |
| tt | 0.476 | 0.671 / 0.509 / 0.439 / 0.399 | 0.298 / 0.275 | 1.445 / 1.460 / 1.12 | 1.172 / 1.190 / 1.47 |
| ss_cold | 0.846 | 1.275 / 0.977 / 0.844 / 0.768 | 0.608 / 0.533 | 2.729 / 2.764 / 1.28 | 2.222 / 2.268 / 2.05 |
| ff_hot | 0.386 | 0.492 / 0.377 / 0.327 / 0.299 | 0.223 / 0.212 | 1.101 / 1.112 / 1.06 | 0.908 / 0.920 / 1.34 |
| sf_cold | 0.740 | 0.896 / 0.708 / 0.626 / 0.580 | 0.540 / 0.447 | 2.176 / 2.216 / 1.78 | 1.860 / 1.897 / 1.93 |
| fs_hot | 0.680 | 1.108 / 0.840 / 0.716 / 0.644 | 0.430 / 0.427 | 2.218 / 2.241 / 1.03 | 1.754 / 1.778 / 1.32 |

The limit is 10%, and the worse error is 2.05% at ss_cold at code 11, within the 3% that the model aims at both ends of the trim. The model is fast at every corner and code: its SAE to Q comes from plain reads in the block deck, and every timed read of the transistor run follows a write, which costs about 16 ps at ss_cold (doc/notes/read-after-write.md). The earlier bench, which timed two plain reads at code 00 and built the model from block runs at a 500 ps step limit, gave 0.11% to 3.61% in the closing CI run of commit 95f5c53.

## How the agreement was reached

1. Three separate block decks at a 5 ps step limit (CLK to WL with SAE from the bench, WL to SAE from a decoder-driven wordline, SAE to Q with SAE from a kit buffer through the SAE driver) gave 3.0%, 3.2% and 4.2% at tt, ss_cold and ff_hot, but only because two errors cancelled. At ss_cold the buffer-driven SAE to Q was 14% slower than in the macro and WL to SAE 5% faster.
2. One deck from CLK to Q, so that SAE to Q follows the chain's own SAE edge, removed the first error and left the block figures 3.5% to 7% faster than the macro at every part.
3. Neither the header in series with VVDD, nor the whole 16 by 16 array with all 16 columns and output latches, nor bitline pairs held as after a read on the other sense amplifiers moved any block figure by more than 2 ps at ff_hot.
4. The difference was the step limit. The macro benches limit the transient step to 500 ps to keep their CPU time, and the block decks had 5 ps. At ff_hot the same read-path deck gave 0.487 ns WL to SAE at 5 ps and 0.512 ns at 500 ps, against 0.518 ns in the macro. The block deck was then run with the macro's settings (`tran 25p ... 0 500p`).

5. That matched the block deck to the macro's error rather than removing it, and at ss_cold the trim codes' WL to SAE read 1.30, 1.34, 1.38 and 1.40 ns, a step of the wrong sign. Both runs were then compared with a 5 ps run (doc/notes/step-control.md): the block deck now runs at a 10 ps limit (within 0.24% on its times) and the macro's transistor run at 500 ps with trtol 1 (within 0.87%), so at most about 0.9 points of the error above can come from the transistor run's step.

The whole-macro benches rw and active keep the default trtol, which reads 2.2% to 2.6% late at ss_cold and 7.5% to 8.2% late at ff_hot; the model is held to the model bench's converged transistor run, not to rw.
