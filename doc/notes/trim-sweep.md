# Trim sweep

`make trim-sweep` runs the mc bench at every trim code at ss_cold with 40 mismatch samples each (`signoff sim signoff/sram.toml mc --corner ss_cold --at trim=0,1,2,3 -j 2 --out build/studies/trim-sweep`). The run below was made on 2026-12-24 from 04:01 to 05:37 with the drawn core extracted, 160 ngspice runs of about 70 s each on a loaded machine. The figures were read from the runs' logs with sram16x16/runs.py. The reference single replica bitline has no trim rows, so its spread is the same at every code.

| TRIM[1:0] | Read paths per stage | Mean RWL to SAE (ns) | Slowest of 40 (ns) | Sigma (ps) | Sigma ratio to the reference (74.9 ps) | Smallest bitline differential at SAE (mV) | Read errors |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 2 | 1.349 | 1.438 | 41.0 | 0.548 | 1496.6 | 0 |
| 01 | 4 | 1.340 | 1.422 | 33.9 | 0.453 | 1496.3 | 0 |
| 10 | 6 | 1.336 | 1.398 | 29.2 | 0.389 | 1496.4 | 0 |
| 11 | 8 | 1.336 | 1.387 | 26.5 | 0.353 | 1496.3 | 0 |

Every code keeps the bitline differential at full swing (limit 100 mV), so the fastest code that keeps bitline_margin is 11, which is 0.9% faster than 00 on the mean and 3.5% faster on the slowest sample. The codes barely move the mean because each trim row's wordline rises after the stage has begun to switch (doc/notes/trim-gate-delay.md). They still narrow the spread, since the late rows add current in the second half of each stage's discharge and average the replica cells' mismatch over more devices.

At code 00 the sigma ratio of this run is 0.548, against 0.413 in the closing CI run of commit 60822ee. The mc deck gained the two trim buffers since then, which changes the order in which the mismatch draws are dealt to the devices, so the two runs are different sets of 40 samples. The sampling error of a sigma from 40 samples is about 11%, and the 300-sample run of doc/notes/studies.md gave 0.468.
