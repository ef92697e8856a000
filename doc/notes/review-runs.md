# Runs behind the design review table

Every figure here is from the schematic netlists with estimated wire loads, from runs of 2026-12-23.

## Finding 1, idle trim rows

`signoff sim CONFIG replica_chain --corner C --at trim=0,1,2,3` at each corner. Every replica bitline fell to
0.002 V or less at every corner and code, and the chain fired and reset in every case. The WL-to-SAE table is in
readpath-design.md. The mc run of 40 samples at ss_cold fired the reference in every sample.

## Findings 2 and 3, sleep

`signoff sim signoff/sram.toml wake --corner ff_hot`, with 12 whole clock cycles averaged from 1100 ns to 1700 ns
and the clock running:

| Figure | ff_hot | ss_cold | sf_cold | fs_hot | tt |
| --- | --- | --- | --- | --- | --- |
| idd_sleep_ua | 3.20 | 0.117 | 0.118 | 1.95 | 0.146 |
| lowest replica bitline, rbl1 to rbl4 (V) | 1.95 | 1.50 | 1.50 | 1.50 | not printed |
| highest replica wordline, rwl1 to rwl4 (V) | 0.0002 | 0.00007 | 0.00005 | 0.00007 | not printed |
| highest VVDD (V) | 0.0008 | 0.0009 | 0.0008 | 0.0006 | 0.0010 |

The tt run was made before the replica probes were added to the deck. The sequencer's own share was measured
apart, with `signoff sim CONFIG sequencer --corner tt,ff_hot`: 0.143 uA at tt and 0.168 uA at ff_hot, against 0.6 uA
budgeted for the always-on logic. The header alone draws 2.2 nA at ff_hot (`header` bench). The rest of the 3.20 uA
at ff_hot is the array, the replica column and the always-on gates, above the 2 uA that the budget gives the array
and replica column, and inside the 5 uA row.

## Findings 5 and 8, the access split

`signoff sim signoff/sram.toml rw --corner C` at the five corners (sixteen words a pass), worst over the reads that
toggle every bit. The table is in the README. CLK to WL stays under the 1.5 ns budget at every corner. WL to SAE
misses its 1.0 to 2.0 ns window at ss_cold (2.42 ns) and ff_hot (0.85 ns), and SAE to Q misses its 1.3 ns budget at
ss_cold (1.58 ns) and sf_cold (1.47 ns). The read access still meets the 8 ns row at every corner (4.86 ns worst,
ss_cold). The highest unaddressed wordline was 7 mV (ff_hot), against 10% of VDD.

## Finding 6, write and SNM at every corner

`signoff sim signoff/sram.toml snm` at the five corners:

| Corner | read_snm_mv | write_trip_mv (BL level that flips the cell) |
| --- | --- | --- |
| tt | 413 | 643 |
| ss_cold | 384 | 425 |
| ff_hot | 373 | 765 |
| sf_cold | 303 | 629 |
| fs_hot | 404 | 333 |

The hardest write is at fs_hot, as the review expected, and the write driver pulls the bitline to 0 V, far below
333 mV. The lowest SNM is at sf_cold. The sf crossing at 85 C has not been run.
