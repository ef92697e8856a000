# Replica chain WL to SAE window

The first chain, with the stage inverter at 0.84/0.42 and one 3 x 3 um capacitor unit a stage, gave 2.51 ns at ss_cold and 0.88 ns at ff_hot at the default code, against the 1.0 to 2.0 ns budget. A stage inverter with a low trip point (1.0/0.3 NMOS) did not help, because at ss_cold the inverter only switches once the replica bitline is below about 0.3 V. The cause is the spread itself: the replica discharge alone spreads by about 2.8 times and the PMOS-driven edges by more than 3 times between ss_cold and ff_hot, so no sizing fits both ends of a factor-2 window. The chain now uses a high trip point (1.5/0.15 PMOS, 0.42/0.15 NMOS) and a 3 x 3.5 um unit, which keeps tt, sf_cold and fs_hot inside the window and leaves ss_cold at 2.44 ns and ff_hot at 0.83 ns, both listed as misses.

The first reset check sampled the chain 4 ns after RPRE_N fell and found it still high at ss_cold with trim rows on. The reset ripples stage by stage (each replica bitline must recover before the next wordline falls), which takes up to 5.2 ns at ss_cold. The bench now waits 12 ns and prints the reset time.
