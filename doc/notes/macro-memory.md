# Memory of the whole-macro runs

A whole-macro run (rw, wake, active, model) holds about 3.1 GB of resident memory from the moment ngspice has read the deck, before the first time point. Almost all of it is text of the kit's transistor models, copied once for every transistor instance and kept for the whole run. The transient, the saved vectors and linearize add almost nothing. The cause lies in the model library that signoff's header includes and in the way ngspice expands it, and nothing in the project's decks, netlists or options removes it without changing the circuit, so the macro's sign-off keeps its limit of six simulations at once (SIGNOFF_JOBS in the Makefile).

## Where the memory goes

Every transistor of the macro and of its bench is an instance of one of the kit's subcircuits sky130_fd_pr__nfet_01v8, pfet_01v8, pfet_01v8_hvt and special_nfet_01v8. The active deck holds 4,091 of them: 2,217 nfet_01v8, 1,403 pfet_01v8, 390 pfet_01v8_hvt and 81 special_nfet_01v8, of which 1,536 are in the array. Each of these subcircuits contains its whole table of binned models (108 .model cards for nfet_01v8, 48 for pfet_01v8), and the cards use expressions of the kit's global process parameters, such as wint = {2.1859E-8+sw_activecd} and lint = {1.1932E-8-sw_polycd}.

ngspice flattens the deck by copying the subcircuit body for each instance. Its binning filter keeps one active .model card for each instance, but copies of every card stay in memory as commented-out cards for the whole run. A heap profile (heaptrack) of 100 nfet_01v8 instances showed 72 MB live until the end in about 21,400 blocks of 3.5 to 5.8 kB, two blocks for every bin of every instance, and a core image of a run with 50 instances held 153 copies of each card, commented out ("*model nshort_model.N ..."). The per-instance cost is about 0.78 MB for an nfet_01v8, so 4,091 devices account for the 3.1 GB.

The copies depend on the global-parameter expressions in the cards. With the kit's subcircuit copied into a test deck, 300 instances held 249 MB as written, 23 MB with every brace expression of the .model cards replaced by a constant, and 22 MB with only the instance-dependent rsh = {swx_nrds} kept. In the kit's parameters_fet_<corner>.spice, sw_polycd, sw_activecd and two other parameters are written with an AGAUSS term (multiplied by MC_PR_SWITCH, which the header of these runs sets to 0), and ngspice turns such parameters into functions and rewrites every card that uses them. A copy of the header with those four AGAUSS terms removed brought the parsed active deck from 3.1 GB to 1.03 GB.

## Measurements

All runs were made on 2026-12-24, on commit cc9b37f for active (whose bench is unchanged since) and on commit 5caea7b for rw, with the drawn cells extracted as signoff/sram.toml lists them. The experiments reran ngspice directly in a copy of the run folder of the first line, with SPICE_USERINIT_DIR pointing at that run's spice/ folder so that the same start-up file applied, and read the largest resident set from /usr/bin/time -v.

| Run | Largest resident set |
| --- | --- |
| `/usr/bin/time -v signoff sim signoff/sram.toml active --corner tt --out build/mem/active-tt-before`, whole run (4 min 35 s, idd_ua = 85.855) | 3,165,288 kB |
| the same run.sp, `stop after 100` before `run` | 3,160,480 kB |
| as above, .tran step 250p in place of 25p | 3,136,880 kB |
| as above, .tran stop 92.5n in place of 925n | 3,136,400 kB |
| the same run.sp with `quit` as its only control line (read only, no analysis) | 3,115,344 kB |
| the header's model lines alone, no circuit | 18,660 kB |
| header and 1 bitcell instance | 26,736 kB |
| header and 101 bitcell instances | 500,236 kB |
| header and 600 nfet_01v8 instances (W=0.84, L=0.15) | 482,528 kB |
| as above, parameters_fet_tt.spice without its AGAUSS terms | 179,184 kB |
| active run.sp read only, parameters_fet_tt.spice without its AGAUSS terms | 1,033,472 kB |
| `/usr/bin/time -v signoff sim signoff/sram.toml rw --corner ss_cold --out build/raw2/rw-ss_cold`, whole run on the rw sequence with reads right after writes (13 min 56 s) | 3,173,940 kB |

The preallocation of output vectors from the step and stop time, the .save list, linearize and wrdata were ruled out by the second to fifth lines. The header's model library was read once and costs 18.7 MB. The whole run ends within 50 MB of the read-only figure, so the matrix, KLU and the saved vectors together take less than that.

## What the project can and cannot change

The model library, the corner's parameter file and ngspice's compatibility mode (ngbehavior=hsa) come from signoff's header and start-up file, which the project does not edit. A redefinition of sw_polycd and sw_activecd in the project's deck, after the header, left the memory unchanged, because ngspice has already rewritten the cards by then. Leaving out the W and L of an instance disables the binning filter and raises the cost to about 1 MB an instance. In ngspice's source, scale is the only one of a deck's options that is read before the subcircuits are expanded. The bench's own kit cells (25 input buffers and 17 flops on Q and READY, about 560 transistors) hold about 0.4 GB, but they are the specified loads, and even without them a run would hold about 2.7 GB.

A header that included the corner's parameters with the AGAUSS terms left out whenever MC_PR_SWITCH is 0 would bring a whole-macro run to about 1.1 GB (measured at tt), and eight would then fit in 24 GB. Until signoff does so, six whole-macro runs at once (19 GB) is the most that the 24 GB machine holds.
