# CPU time of the benches

Each ngspice run is single-threaded, so the wall time of a run is about its CPU time. The figures below are from the closing CI run of 2026-12-24 (`bash .ci/run` in a clean clone of commit 60822ee with an empty HOME, on the 8-core machine), read from the start and end times of each run's files in build/signoff/. The drawn blocks are simulated from their extracted layouts, with the KLU solver and a 500 ps step limit on the whole-macro benches.

| Configuration | Bench | Plan (CPU per run) | Measured per run | Runs in CI | CPU in CI |
| --- | --- | --- | --- | --- | --- |
| sram | rw, 16 rows in both passes, 15 ns cycle | 10 min | 11.8 to 14.6 min (sf_cold slowest) | 5 | 64.6 min |
| sram | wake | 8 min | 9.3 to 10.2 min | 5 | 48.5 min |
| sram | active | 5 min | 6.4 min | 1 | 6.4 min |
| sram | mc | 30 s | 24 to 59 s, 37 s mean | 40 | 25.0 min |
| sram | offset | 10 s | 6 to 9 s | 40 | 4.6 min |
| sram | snm | 10 s | about 1 s | 5 | 0.1 min |
| replica_chain | replica_chain | | 27 to 28 s | 3 | 1.4 min |
| sense_amp | offset | | 6 to 12 s | 120 | 14.7 min |

The whole run took 28.9 minutes of wall time and 165 CPU minutes, of which `signoff run signoff/sram.toml` spent 1528 s in its spec check. The run before it, of commit 2b2bd71 with the same benches, took 23.5 minutes and 134 CPU minutes (rw 10.6 to 12.4 minutes, wake 6.8 to 7.6 minutes), so the per-run times vary by about a quarter with the load on the machine. The planted faults add little: the bitcell fault reruns snm at five corners and the layout fault reruns LVS.

A whole-macro run (rw, wake or active) holds about 3.1 GB from the start of the transient, in the schematic as much as with the drawn cells extracted. The first closing CI run let signoff start eight simulations at once, so five rw, five wake and the active run competed for 24 GB, and the kernel ended four rw runs (exit code -9), which signoff reported as runs that gave no value. The Makefile now passes `-j` with at most six, which holds 19 GB at the worst.

## Closing CI run of commit 95f5c53

`bash .ci/run` in a clean clone with an empty HOME took 37.2 minutes of wall time and 206 CPU minutes on the 8-core machine. The Makefile now runs signoff/replica_chain.toml and signoff/sense_amp.toml with one core each beside signoff/sram.toml with six, so the drawn blocks' runs (done after 3 and 17 minutes) no longer add to the wall time. The macro's spec check took 30.0 minutes and its faults check 6.7 minutes. Per-run times below are read from the run folders' file times, so they include the load of eight simulations on eight cores.

| Bench | Runs | Per run | CPU in CI |
| --- | --- | --- | --- |
| rw | 5 | 14.2 to 16.8 min | 76.1 min |
| wake, 12 sleep cycles | 5 | 6.1 to 7.0 min | 32.6 min |
| active | 1 | 5.3 min | 5.3 min |
| model | 5 | 2.1 to 2.7 min | 12.3 min |
| mc | 40 | 46 to 94 s | 44.6 min |
| offset | 40 | 6 to 11 s | 5.1 min |
| flow | 1 | 79 s | 1.3 min |
| logic, snm | 6 | 1 to 2 s | 0.1 min |

The model bench and its planted fault added about 25 CPU minutes and most of the faults check's 6.7 minutes, and the wake bench's shorter sleep (12 cycles in place of 24) took about 16 CPU minutes off. The run missed the aim of 30 minutes by 7 minutes, and stands in signoff/pending as ci_wall_time. Six is the most whole-macro runs that 24 GB holds (3.1 GB each), so the macro's check cannot use all eight cores. The mc runs took nearly twice their time of the 60822ee run (37 s mean) while eight simulations shared the machine.

## rw with reads right after writes

The rw sequence now reads five rows in the cycle after a write in each pass (Reads right after writes). It keeps the 64 accesses, the 15 ns cycle and the 1215 ns of simulated time, so its cost is unchanged. Run by `/usr/bin/time -v signoff sim signoff/sram.toml rw --corner ss_cold` and `--corner tt`, two at once on 2026-12-24 (commit 5caea7b, drawn core extracted), ngspice took 824 s of CPU at ss_cold and 797 s at tt, and each held 3.17 to 3.18 GB at its largest. The memory is explained in Memory of the whole-macro runs.

## Closing CI run of commit 5aeab78

`bash .ci/run` in a clean clone with an empty HOME took 51.2 minutes of wall time and 234 CPU minutes on the 8-core machine (under /usr/bin/time -v, 2026-12-24), and gave SIGNOFF PASS on all three configurations. The macro's spec check took 2218 s (37.0 minutes) and its faults check 845 s (14.1 minutes). Per-run times below are read from the run folders' file times, so they include the load of up to eight simulations on eight cores.

| Bench | Runs | Per run | In CI |
| --- | --- | --- | --- |
| rw | 5 | 11.2 to 13.1 min | 60.2 min |
| wake, trtol 1 | 5 | 7.6 to 8.5 min | 40.4 min |
| mc, four codes in one transient, 10 ps limit | 40 | 1.0 to 1.3 min | 46.7 min |
| model, 10 ps block runs and the transistor run at trtol 1 | 5 | 4.9 to 6.3 min | 26.6 min |
| sequencer, edges 3 ns apart | 2 | 6.4 to 6.8 min | 13.2 min |
| active | 1 | 4.0 min | 4.0 min |
| offset | 40 | about 5 s | 3.3 min |
| flow, replica_chain (trim step), logic, snm | 8 | up to 56 s | 1.7 min |
| model under the planted SAE wire fault | 5 | 4.5 to 5.1 min | 24.2 min |

Against the run of commit 95f5c53 (37.2 minutes), the work of this release added 28 CPU minutes (234 against 206): mc runs all four trim codes in each sample at a 10 ps limit (46.7 against 44.6 minutes, though each sample times four codes where it timed one), the model bench's block runs moved from 500 ps to 10 ps and its transistor run to trtol 1 (26.6 against 12.3 minutes, and the same again under the planted fault), the sequencer bench holds the sequencer_states row, and wake runs with trtol 1. The first closing CI run of this release (commit f4e884e, wake with the default trtol) took 51.0 minutes. The aim of 30 minutes is missed by 21 minutes and stands in signoff/pending as ci_wall_time: at most six whole-macro runs of 3.1 GB fit at once, so the check's 196 CPU minutes cannot take less than about 33 minutes of wall time, and the faults check reruns the model bench at five corners.

