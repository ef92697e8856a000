# Sequencer: DISCHARGE merged into HDR_WEAK_N

The first synthesis of the wake sequencer gave four flops instead of five. HDR_WEAK_N and DISCHARGE hold the same value in every state, so Yosys opt_merge folded their two flops into one and wrote `assign HDR_WEAK_N = DISCHARGE`. A SPICE subcircuit can't join two of its ports without a device between them, and the alternative of a buffer on one output would break the rule that every output comes straight from a flop. A keep attribute set on the `$adff` cells after `proc` did not stop the merge.

The flops are now mapped to kit cells (`simplemap` and `dfflibmap`) before `synth`. opt_merge leaves kit cells alone, so each output keeps its own flop. flow/netlist_spice.py still fails with a message if two ports ever share a net.
