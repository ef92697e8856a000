# Model bench and its agreement with the transistors

The model bench (`python3 -m sram16x16.model_bench`, bench `model` in signoff/sram.toml) runs at each corner in three steps. A read-path block deck (benches/model_readpath.sp, typed out by benches/make_model_readpath.py) reads row 0 from the CLK pin through the clock buffer, the input latches, the access control, the decoder, the replica chain at each trim code and two columns with their output latches, and gives CLK to WL, WL to SAE at the four codes, the bitline slope and SAE to Q of a rising and of a falling bit. The sense amplifier's offset comes from benches/offset.sp. These figures become the parameters of model/sram16x16.sv, which Icarus runs on the sequence of the transistor run (a wake-up on 15 ns edges, one write of FFFF to row 6, a read of row 6 and a read of row 9, which holds 0, so every bit of Q moves in both reads). The macro then runs on transistors (benches/model_macro.sp) on the same sequence, and the bench prints the largest error of the model's access against the transistors' over the two reads as access_error_pct. The block decks carry their own estimates of the macro's top-level wires, so a slip in spice/sram16x16.spice moves only the transistor run (the planted fault tests/faults/sae_wire_units.patch).

## Results

From the closing CI run of commit 95f5c53 (`signoff run signoff/sram.toml`, bench model at the five corners, drawn core extracted in both the block runs and the macro). An earlier run of the bench with a 5 ns wake-up (`signoff sim ... model --out build/model-c5`) gave the same figures to 0.1%.

| Corner | CLK to WL (ns) | WL to SAE (ns) | SAE to Q rise / fall (ns) | Model access (ns) | Transistors (ns) | Error (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.495 | 0.709 | 0.334 / 0.310 | 1.538 | 1.534 | 0.29 |
| ss_cold | 0.863 | 1.301 | 0.667 / 0.557 | 2.831 | 2.837 | 0.45 |
| ff_hot | 0.398 | 0.511 | 0.240 / 0.222 | 1.149 | 1.177 | 2.34 |
| sf_cold | 0.769 | 1.022 | 0.587 / 0.481 | 2.378 | 2.379 | 0.11 |
| fs_hot | 0.711 | 1.110 | 0.495 / 0.486 | 2.316 | 2.235 | 3.61 |

The limit is 10%. The bench took 2.1 to 2.7 minutes a corner in CI, about a quarter of it in the block deck and the rest in the macro run. Under the planted fault tests/faults/sae_wire_units.patch the error rose to between 19% and 27% at every corner in the closing CI run's faults check.

## How the agreement was reached

1. Three separate block decks at a 5 ps step limit (CLK to WL with SAE from the bench, WL to SAE from a decoder-driven wordline, SAE to Q with SAE from a kit buffer through the SAE driver) gave 3.0%, 3.2% and 4.2% at tt, ss_cold and ff_hot, but only because two errors cancelled. At ss_cold the buffer-driven SAE to Q was 14% slower than in the macro and WL to SAE 5% faster.
2. One deck from CLK to Q, so that SAE to Q follows the chain's own SAE edge, removed the first error and left the block figures 3.5% to 7% faster than the macro at every part.
3. Neither the header in series with VVDD, nor the whole 16 by 16 array with all 16 columns and output latches, nor bitline pairs held as after a read on the other sense amplifiers moved any block figure by more than 2 ps at ff_hot.
4. The difference was the step limit. The macro benches limit the transient step to 500 ps to keep their CPU time, and the block decks had 5 ps. At ff_hot the same read-path deck gave 0.487 ns WL to SAE at 5 ps and 0.512 ns at 500 ps, against 0.518 ns in the macro. The block deck now runs with the macro's settings (`tran 25p ... 0 500p`).

So the whole-macro figures carry a numerical error of a few percent from the step limit, in the slow direction at most corners. It is small against the margins of the read-access rows (2.82 ns at ss_cold in rw against 8 ns), but the model's trim figures at ss_cold show it as noise: WL to SAE reads 1.30, 1.34, 1.38 and 1.40 ns at the four codes there, where the mc bench at a 5 ps limit gives codes within 1% of each other (doc/notes/trim-sweep.md). The largest remaining error is at fs_hot, where the block deck's SAE to Q is 11% slower than the macro's and its WL to SAE 4% slower; its cause was not looked into.
