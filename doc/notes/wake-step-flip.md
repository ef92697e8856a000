# Row 15 read wrong after wake-up at fs_hot: a flip of the solver, not of the cells

## Failure

The closing CI run of commit f4e884e (`bash .ci/run` in a clean clone with an empty HOME, 2026-12-24) ended in SIGNOFF FAIL on signoff/sram.toml: at fs_hot the wake bench read row 15 as 0F0F where F0F0 had been written, so wake_retention was 16 and wake_time had no value. The other four corners read all four rows right (wake-up 199.2 to 200.8 ns), and rw read all 16 rows right at every corner.

## Cause

The run's deck (drawn core extracted, every other cell from its schematic) was rerun by ngspice in a copy of its folder, with signoff's start-up file, the same step control and the storage nodes of row 15 saved (run folder outside the project, 2026-12-24). Row 15 held F0F0 through the whole sleep and flipped to its inverse between the time points at 1203.9 and 1205.4 ns, 4 to 5 ns after the first wake-up edge, while the weak header stage brought VVDD up and the precharge lifted both bitlines of every column together from 0.37 to 1.02 V. WL15 stayed at or below 0.01 V at every time point. The solver's steps there were 1.5 ns long: the whole-macro benches limit the step to 500 ps of simulated time only loosely, because ngspice's default trtol of 7 lets the truncation-error estimate take steps far beyond what the edges need (doc/notes/step-control.md).

The same deck with `.options trtol=1` (6,045 time points against 4,437) kept every cell of row 15, WL15 peaked at 0.009 V over the ramp, and the wake measure gave 0 retained bits wrong, a wake-up of 200.23 ns and a first access of 2.24 ns. A third copy with the default trtol and a 50 ps limit (31,990 time points, about 30 minutes) also kept every bit: 0 retained bits wrong, a wake-up of 200.24 ns and a first access of 2.254 ns. A cell whose wordline stays at 0 V and whose two bitlines move together has no way to be written, and a real flip of a bistable cell would not go away with a shorter step, so the flip was the solver's: a Newton solution of the latch found on the wrong side after a long step. The earlier closing CI run of commit 95f5c53 used the same step control and read row 15 right; the time points fall elsewhere with each change of the circuit, which is why the fault showed only now.

## Fix

benches/wake.sp runs with `.options trtol=1`, as the model bench's transistor run does. The trtol 1 rerun above took 7.5 minutes on one thread, beside other simulations; in the closing CI run of commit 5aeab78 the five wake runs took 7.6 to 8.5 minutes each, against 6.1 to 7.0 minutes in the run of commit 95f5c53 (doc/notes/cpu-time.md). rw and active keep the default trtol; their step error on the access is stated in doc/notes/step-control.md, and rw read every row right at every corner in the same CI run.
