# Sense amplifier offset staircase

The first staircase fed BL and BLB through 2 kohm with SAE 0.8 ns into each 2 ns step and read a systematic offset of 40 mV without mismatch. The latch kicks the low bitline down by about 100 mV when it resolves, and behind 2 kohm the bitline had not recovered by the next step, so each decision biased the next one toward the same answer. The inputs now see 500 ohm, close to the precharge devices, and SAE comes 1.8 ns into a 3 ns step, which reads 0.5 mV (the half step) without mismatch.
