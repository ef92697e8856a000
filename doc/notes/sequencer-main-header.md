# Sequencer state taken from the main header's gate line

Up to commit cc9b37f the wake sequencer held its state in its five output flops, and its next state read HDR_MAIN_N among them. HDR_MAIN_N also drove the main header's large PMOS gates, so it fell slowly: about 4 ns to 10% of VDD at ss_cold in the pin-timing bench (doc/notes/pin-timing.md, run build/studies/pin-timing of 2026-12-24, schematic sequencer and header). A wake-up with edges 3 ns apart at ss_cold sampled HDR_MAIN_N still high for SLEEP's next state and already low for READY's, and left READY and SLEEP both high, a code outside the state table. Edges 9.5 ns apart worked there, and the model bench's wake-up on 15 ns edges worked at all five corners.

## Cause

The state bit and the header's gate were one net, and the flow's constraints loaded HDR_MAIN_N with 100 fF, far less than the header, so neither the stock flow's timing nor the sequencer's own testbench saw the slow edge.

## Fix

The state stays in the flops and the next state reads only them. HDR_MAIN_N, HDR_WEAK_N, READY and SLEEP leave the sequencer through kit buffers (buf_16 for the main stage's gates), and the flow's SDC loads each port with the charge that the sequencer bench measures, 460 fF on HDR_MAIN_N. The sequencer bench now wakes the macro and puts it to sleep on CLK edges 3 ns apart with the header and the macro's loads, and the row sequencer_states holds its count of states outside the table at 0 at ss_cold and ff_hot. The note Sequencer header drive gives the sizes, the runs and their figures. The datasheet's minimum spacing of wake-up edges is no longer a limit of the state machine. Only the first two edges of a wake-up need spacing, so that the main stage does not close onto a part-charged VVDD and draw up to 38 mA from VDD (ff_hot).

## Read-path deck's output latch

A bench defect of the same session: the model bench's read-path deck first set only the output latch that starts at 1. At tt and 1.95 V the other latch settled at 1 from the operating point and its Q never rose, which the deck's q_missing count caught. benches/make_model_readpath.py now sets both latches to the inverse of the word read.
