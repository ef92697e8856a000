# Reads right after writes

A read is about 15 ps slower at ss_cold when each sense amplifier resolves the same way as it did in the write of the cycle before, that is when the read returns the word that was just written, from the same row or from another. The extra time lies entirely between SAE and SO. VVDD, the bitline precharge and the replica chain have all recovered from the write by the next clock edge, and CLK to SAE is the same as after a read. rw now times such reads, so its access figure includes the penalty.

## rw sequence

Each pass of rw (checkerboard, then its inverse) writes rows 0 to 10, then runs five pairs of a write and a read in the next cycle, then reads the remaining rows.

| Pair | Write | Read | Read returns |
| --- | --- | --- | --- |
| 1 | row 12 | row 12 | the word just written (first read of the pass, not timed) |
| 2 | row 13 | row 1 | the word just written, from another row |
| 3 | row 15 | row 0 | the inverse of the word just written |
| 4 | row 11 | row 11 | the word just written |
| 5 | row 14 | row 14 | the word just written |

The other eleven rows are then read in the order 3, 2, 5, 4, 7, 6, 9, 8, 13, 10, 15. Consecutive reads alternate in row parity, so every read but the first of a pass toggles all 16 bits of Q and is timed. Every kind of read after a write is therefore timed once in each pass, with a word and with its inverse. The sequence keeps 64 accesses in 1215 ns, as before.

## Results of rw

`signoff sim signoff/sram.toml rw --corner ss_cold` and `--corner tt` on commit 5caea7b, 2026-12-24, drawn core extracted, 500 ps step limit, run two at once:

| Corner | Bit errors | access_ns | clk_to_wl_ns | wl_to_sae_ns | sae_to_q_ns | Slowest read |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 0 | 2.8341 | 0.8702 | 1.3334 | 0.6416 | row 11 at 965 ns, in the cycle after a write of row 11 |
| tt | 0 | 1.5345 | 0.4918 | 0.6926 | 0.3512 | row 9 at 1100 ns, after a read |

The timed reads split as below (access in ns, and CLK to SAE and SAE to Q in ns).

| Corner | Read | Timed reads | Access | CLK to SAE | SAE to Q |
| --- | --- | --- | --- | --- | --- |
| ss_cold | same row, after its write | 4 | 2.8238 to 2.8341 | 2.1922 to 2.1925 | 0.6316 to 0.6416 |
| ss_cold | other row, after a write of the same word | 2 | 2.8213 to 2.8285 | 2.1916 | 0.6297 to 0.6369 |
| ss_cold | other row, after a write of the inverse word | 2 | 2.8033 to 2.8035 | 2.1907 | 0.6126 to 0.6128 |
| ss_cold | after a read | 22 | 2.8039 to 2.8198 | 2.1914 to 2.2026 | 0.6112 to 0.6176 |
| tt | same row, after its write | 4 | 1.5297 to 1.5300 | 1.1829 | 0.3469 to 0.3472 |
| tt | other row, after a write of the same word | 2 | 1.5291 to 1.5311 | 1.1840 | 0.3451 to 0.3470 |
| tt | other row, after a write of the inverse word | 2 | 1.5266 to 1.5268 | 1.1840 to 1.1841 | 0.3426 to 0.3428 |
| tt | after a read | 22 | 1.5292 to 1.5345 | 1.1828 to 1.1834 | 0.3461 to 0.3512 |

The previous sequence, which read no row right after a write, gave 2.8202 ns at ss_cold and 1.53 ns at tt in the closing CI run of commit 95f5c53. At a 500 ps step limit the parts scatter by about 10 ps from read to read, more than the effect at tt, so the split below comes from finer runs.

## Cause

Probe decks, made under build/ from rw's deck at ss_cold with a short sequence and kept out of the project, compared plain reads with reads after a write of the same word and of the inverse word. They saved VVDD, the control lines, the replica bitlines, two columns and, in the second deck, the internal nodes of those columns' sense amplifiers. All reads toggled every bit of Q. The table is from the deck run at a 20 ps step limit (2026-12-24, drawn core extracted, ngspice run directly on the flattened netlist of an rw run at ss_cold).

| Read | Access (ns) | CLK to SAE (ns) | SAE to SO (ps) | SO to Q (ps) |
| --- | --- | --- | --- | --- |
| after a read | 2.7283 to 2.7289 | 2.1181 to 2.1186 | 328.4 to 328.7 | 281.7 |
| after a write of the inverse word, other row | 2.7284 to 2.7288 | 2.1181 to 2.1186 | 328.5 to 328.6 | 281.7 |
| after a write of the same word, same row | 2.7430 to 2.7433 | 2.1178 | 343.5 to 343.7 | 281.8 |

The second deck, at a 100 ps step limit, added a read of another row after a write of the same word. It took 2.8244 to 2.8249 ns with SAE to SO 344.2 to 346.7 ps, as slow as the same-row reads of that run (2.8237 to 2.8243 ns, 343.7 to 346.6 ps), against 2.8000 to 2.8117 ns and 324.8 to 331.9 ps for the other reads.

In every read VVDD stood at 1.5001 V at the clock edge and fell to 1.483 V during the access, all four replica bitlines were at 1.500 V at the edge, and the bitlines at the wordline's rise were within 1 mV of those of a plain read. None of the three recoveries therefore delays the read. A read after a write of the same word is slow whether it is of the same row or of another, and a read after a write of the inverse word is not.

The delay comes from the sense amplifier's output stage. Each output is pulled up through two PMOS in series, from VVDD through a device gated by SAEB to the internal node OUTA (OUTB on the other side) and then through a device gated by the latch node to SO (SOB). OUTA is left floating while SAE is low. When SAE falls after a firing that raised SO, the device next to VVDD turns off at once, but the latch node reconnects to its bitline and rises only over a few hundred picoseconds, so the device next to SO stays on while SO is pulled low and shares OUTA's charge with it. OUTA is then left at about 1.38 V, against about 1.62 V on the side that did not fire, which coupling lifts above VVDD. The next firing in the same direction starts from the low OUTA and raises SO about 15 to 20 ps later. A read after a read that toggles Q always fires the other side, so only a read that follows a write of the same data meets this.

## Fix tried and not made

Exchanging the gates of the two series PMOS in each output pull-up, so that the device gated by SAEB sits next to SO and the one gated by the latch node next to VVDD, was drawn and simulated on 2026-12-24 and does not remove the history. It reverses it. The latch node follows its bitline down only to about 0.97 V before SAE, which does not turn on a PMOS at VVDD, so the middle node is not recharged before a firing. The side that fired last keeps its middle node at VVDD, because the latch-node device holds it there after SAE falls. On the other side SAEB's fall connects the middle node to the low output, which pulls it down to 0.80 to 0.92 V, where the PMOS stops. A firing in the opposite direction to the last one, which is every read that follows a read and toggles Q, then starts from the low node.

The comparison used a one-column deck made under build/ and kept out of the project: 16 bitcells, the io_column cells, the output latch with 10 fF on Q, and the SAE driver with 16 sense amplifiers on its wire, 19 cycles of 15 ns at ss_cold with a 5 ps step limit. The sense amplifier was taken from its schematic and from a Magic extraction of each layout with coupling capacitance (not signoff's extraction), on the tree of commit 291bdb8. Every read toggles Q.

| Read | SAE to SO / SOB, pull-ups as drawn (ps) | SAE to SO / SOB, exchanged (ps) |
| --- | --- | --- |
| Schematic, after a read | 213.6 / 218.7 | 231.2 / 236.3 |
| Schematic, after a write of the inverse word | 213.6 / 218.7 | 232.6 / 237.0 |
| Schematic, after a write of the same word | 226.6 / 231.7 | 211.3 / 216.5 |
| Extracted, after a read | 314.5 / 318.0 | 338.7 / 343.2 |
| Extracted, after a write of the inverse word | 314.5 / 318.0 | 339.6 / 343.8 |
| Extracted, after a write of the same word | 330.6 / 334.5 | 327.2 / 330.2 |

The cell as drawn shows the 16 ps of the probe decks above and leaves its middle nodes at 1.385 V and 1.630 V. The exchange makes a read after a read 24 to 25 ps slower extracted and the slowest read 9 ps slower, so it was not made. A schematic variant that keeps the present order but gives both sides one shared middle node behind a single SAEB-gated device took 220.6 to 220.8 ps on SO and 225.8 to 226.0 ps on SOB for every kind of read, which removes the history at 7 ps more for a plain read. It has not been drawn, extracted or run through the offset configuration.

The penalty therefore stays, about 16 ps of SAE to SO at ss_cold (0.6% of the access), stated in the datasheet. rw's access figure includes it, because rw times reads after writes of the same word, and the model bench's transistor run reads after writes too, so its error figure covers the reads that the model, whose SAE to Q comes from plain reads, makes a little fast.

## Time step

The probe decks gave 2.7283 ns for a plain read at a 20 ps step limit and 2.8001 ns at 100 ps, and rw gives 2.80 to 2.82 ns for such reads at its 500 ps limit, so the absolute access figures at 100 ps and above carry the step error of the whole-macro benches (2.6% at 100 ps). The difference between the kinds of read was 15 ps at 20 ps, 20 to 25 ps at 100 ps and up to 30 ps at 500 ps. No run at a 5 ps step limit was made, so the 20 ps figures are not shown to lie within 1% of a converged run.
