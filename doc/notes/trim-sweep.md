# Trim sweep

`make trim-sweep` runs the mc bench at ss_cold and ff_hot with 40 mismatch samples each (`signoff sim signoff/sram.toml mc --corner ss_cold,ff_hot -j $(STUDY_JOBS)`). Each sample is one transient that reads at the four trim codes in turn, at a 10 ps step limit (Transient step control). sram16x16/trim_table.py then reads the runs' logs and prints the table and the recommended code. The run below was made on 2026-12-24 with `STUDY_JOBS=4` on the tree of commit 9cb43e2, with the replica column of switched trim rows and its stage pmos of 4.8 um, the drawn core extracted, 80 ngspice runs of about 95 s each.

| Corner | TRIM[1:0] | Read paths per stage | Mean RWL to SAE (ns) | Slowest of 40 (ns) | Sigma (ps) | Sigma ratio to the reference | Smallest signed bitline differential (mV) | Read errors |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 00 | 2 | 1.3834 | 1.4798 | 40.7 | 0.504 | 1498.6 | 0 |
| ss_cold | 01 | 4 | 1.0713 | 1.1152 | 22.0 | 0.272 | 1480.4 | 0 |
| ss_cold | 10 | 6 | 0.9310 | 0.9696 | 14.4 | 0.178 | 1451.0 | 0 |
| ss_cold | 11 | 8 | 0.8496 | 0.8781 | 11.3 | 0.140 | 1409.7 | 0 |
| ff_hot | 00 | 2 | 0.5124 | 0.5310 | 8.5 | 0.520 | 1870.0 | 0 |
| ff_hot | 01 | 4 | 0.3901 | 0.3981 | 4.5 | 0.279 | 1759.9 | 0 |
| ff_hot | 10 | 6 | 0.3370 | 0.3444 | 3.3 | 0.200 | 1662.9 | 0 |
| ff_hot | 11 | 8 | 0.3064 | 0.3136 | 2.6 | 0.159 | 1578.0 | 0 |

The reference single replica bitline has no trim rows, so its sigma is the same at every code (80.7 ps at ss_cold and 16.3 ps at ff_hot). The mean steps between adjacent codes are 312.1, 140.3 and 81.4 ps at ss_cold and 122.2, 53.2 and 30.6 ps at ff_hot, and 00 to 11 is 38.6% and 40.2%. Every step is more than half the chain's sigma at either of its codes, by a factor of at least 11 at ss_cold and 18 at ff_hot. Each code adds read paths in every stage, so it shortens the delay and narrows its spread together, because the stage bitline's discharge averages the mismatch of more cells.

## Recommended code

The recommended code is the fastest whose slowest sample keeps the bitline differential at SAE at least 100 mV plus six sigmas of the sense amplifier's offset at both corners. With the offset sigma at its 10 mV limit that is 160 mV. Every code keeps more than 1.4 V at both corners, so the recommendation is 11, the fastest. The differential shrinks with each code because the bitline has less time to fall, but even at code 11 the slowest sample's bitline is within 0.1 V of the rail when SAE fires.

The project's row mc_read_errors_recommended holds mc's read errors at code 11 at 0 at ss_cold, and trim_step holds replica_chain's smallest step at ss_cold (79.1 ps extracted, Trim rows on the stage wordline) at or above half the largest ss_cold sigma of this table, 20.4 ps.

## Earlier sweep

The sweep of the column with trim wordlines from NAND gates, run on 2026-12-24 from 04:01 to 05:37 as four separate runs at ss_cold, moved the mean by 0.9% from 00 to 11, because each trim row's wordline rose after its stage had begun to switch (Trim codes that barely move SAE). Its code 00 gave a mean of 1.349 ns, a sigma of 41.0 ps and a sigma ratio of 0.548, against 1.383 ns, 40.7 ps and 0.504 now. The samples are different draws, because the devices of the column changed, and a sigma from 40 samples carries about 11% of sampling error.
