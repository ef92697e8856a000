# CPU time of the benches

Each ngspice run is single-threaded, so the wall time of a run on an otherwise idle core is its CPU time. The
figures below are from the design runs of 2026-12-23 (`signoff sim signoff/sram.toml BENCH --corner C`, with up
to eight runs sharing the machine), read from the start and end times of each run's files in build/signoff/ or
from `time`. They are schematic runs with the KLU solver and a 500 ps step limit.

| Bench | Plan (CPU per run) | Measured | Runs in CI |
| --- | --- | --- | --- |
| rw, 16 words a pass | 10 min | 13.0 min at tt alone; 13.4 to 15.8 min at the other four corners with seven other runs | none (replaced) |
| rw, 12 words a pass | 10 min | see the CI run below | 5 |
| snm | 10 s | under 2 s | 5 |
| mc | 30 s | 15 to 30 s a sample | 40 |
| wake | 8 min | 7.1 min at tt, 7.0 min at ff_hot, about 8 min at the other three with six other runs | 5 |
| active | 5 min | 3.9 min at tt | 1 |
| offset | 10 s | not timed separately | 40 |

The first rw sequence, with all 16 words in each pass, ran for 15.8 minutes at sf_cold, past the 15-minute
bound for one corner, so the sequence was cut to twelve words a pass (rows 0 to 5 and 10 to 15, which still reach
every predecode line). The circuit was not changed.
