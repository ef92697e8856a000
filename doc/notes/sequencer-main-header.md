# Sequencer state taken from the main header's gate line

The wake sequencer holds its state in its five output flops, and its next state reads HDR_MAIN_N among them (doc/notes/sequencer-design.md). HDR_MAIN_N also drives the main header's large PMOS gates, so it falls slowly: about 4 ns to 10% of VDD at ss_cold in the pin-timing bench (doc/notes/pin-timing.md, run build/studies/pin-timing of 2026-12-24, schematic sequencer and header). A wake-up with edges 3 ns apart at ss_cold sampled HDR_MAIN_N still high for SLEEP's next state and already low for READY's, and left READY and SLEEP both high, a code outside the state table. Edges 9.5 ns apart worked there, and the model bench's wake-up on 15 ns edges worked at all five corners.

## Cause

The state bit and the header's gate are one net, and the flow's constraints load HDR_MAIN_N with 100 fF, far less than the header, so neither the stock flow's timing nor the sequencer's own testbench sees the slow edge.

## Fix, not yet made

Keep the state in the flop and drive the header from a separate buffer (or a second flop of the same state) so that the next-state logic reads a lightly loaded node, and give the flow's SDC the header's real gate load. Until then the datasheet requires CLK edges at least 15 ns apart during wake-up and sleep entry (50 ns at the application's 20 MHz), and the item stands in signoff/pending as sequencer_main_header_edge.

## Read-path deck's output latch

A bench defect of the same session: the model bench's read-path deck first set only the output latch that starts at 1. At tt and 1.95 V the other latch settled at 1 from the operating point and its Q never rose, which the deck's q_missing count caught. benches/make_model_readpath.py now sets both latches to the inverse of the word read.
