# CPU time of the benches

Each ngspice run is single-threaded, so the wall time of a run is about its CPU time. The figures below are from the closing CI run of 2026-12-24 (`bash .ci/run` in a clean clone of commit 2b2bd71 with an empty HOME, on the 8-core machine), read from the start and end times of each run's files in build/signoff/. The drawn blocks are simulated from their extracted layouts, with the KLU solver and a 500 ps step limit on the whole-macro benches.

| Configuration | Bench | Plan (CPU per run) | Measured per run | Runs in CI | CPU in CI |
| --- | --- | --- | --- | --- | --- |
| sram | rw, 16 rows in both passes, 15 ns cycle | 10 min | 10.6 to 12.4 min (sf_cold slowest) | 5 | 56.7 min |
| sram | wake | 8 min | 6.8 to 7.6 min | 5 | 35.7 min |
| sram | active | 5 min | 4.2 min | 1 | 4.2 min |
| sram | mc | 30 s | 23 to 35 s, 29 s mean | 40 | 19.5 min |
| sram | offset | 10 s | 6 to 8 s | 40 | 4.2 min |
| sram | snm | 10 s | about 1 s | 5 | 0.1 min |
| replica_chain | replica_chain | | 19 to 23 s | 3 | 1.1 min |
| sense_amp | offset | | 6 to 11 s | 120 | 13.4 min |

The whole run took 23.5 minutes of wall time and 134 CPU minutes, of which `signoff run signoff/sram.toml` spent 1228 s in its spec check. The planted faults add little: the bitcell fault reruns snm at five corners and the layout fault reruns LVS.

A whole-macro run (rw, wake or active) holds about 3.1 GB from the start of the transient, in the schematic as much as with the drawn cells extracted. The first closing CI run let signoff start eight simulations at once, so five rw, five wake and the active run competed for 24 GB, and the kernel ended four rw runs (exit code -9), which signoff reported as runs that gave no value. The Makefile now passes `-j` with at most six, which holds 19 GB at the worst.
