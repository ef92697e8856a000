# CPU time of the benches

Each ngspice run is single-threaded, so the wall time of a run on an otherwise idle core is its CPU time. The
figures below are from the design runs of 2026-12-23 (`signoff sim signoff/sram.toml BENCH --corner C`, with up
to eight runs sharing the machine), read from the start and end times of each run's files in build/signoff/ or
from `time`. They are schematic runs with the KLU solver and a 500 ps step limit.

| Bench | Plan (CPU per run) | Measured | Runs in CI |
| --- | --- | --- | --- |
| rw, 16 words a pass | 10 min | 13.0 min at tt alone; 13.4 to 15.8 min at the other four corners with seven other runs | none (replaced) |
| rw, 12 words a pass | 10 min | 9.2 to 11.0 min (sf_cold slowest) in the CI run | 5 |
| snm | 10 s | 1.1 to 1.8 s in the CI run | 5 |
| mc | 30 s | 14 to 28 s a sample, 22 s mean, in the CI run | 40 |
| wake | 8 min | 6.4 to 7.3 min in the CI run | 5 |
| active | 5 min | 3.7 min in the CI run | 1 |
| offset | 10 s | 4 to 6 s a sample in the CI run | 40 |

The first rw sequence, with all 16 words in each pass, ran for 15.8 minutes at sf_cold, past the 15-minute
bound for one corner, so the sequence was cut to twelve words a pass (rows 0 to 5 and 10 to 15, which still reach
every predecode line). The circuit was not changed.

The CI run was `bash .ci/run` in a clean clone of commit 1546326 with an empty HOME, on the 8-core machine. Its
times are from the files of each run in build/signoff/sram/spec/, with eight runs sharing the machine. The whole
run took 16.3 minutes of wall time and 105 CPU minutes, of which `signoff run signoff/sram.toml` took 964 s for
its spec check; the plan's total for this configuration was about 145 CPU minutes.
