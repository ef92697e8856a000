# sram16x16

sram16x16 is a 256-bit single-port 6T SRAM hard macro for SKY130, organised as 16 words of 16 bits with no column
multiplexing. It holds the power sequencer's program and trim words of a power-management chip on the always-on
supply VDD (1.5 V to 1.95 V, nominal 1.8 V, -40 C to 85 C), keeps them through sleep, and reads correctly from the
first access after wake-up. The sense amplifiers are fired by a four-stage multi-stage dual replica bitline (MDRBD)
chain, after "Multi-stage dual replica bit-line delay technique for process-variation-robust timing of low voltage
SRAM sense amplifier" (Tan et al., Section 3), which narrows the spread of the sense-enable delay against a single
replica bitline by the square root of 2M (2.83 for four stages) in theory, and by about 2 in this macro (sigma ratio
0.504 at ss_cold, 40 samples).

```
 A[3:0] CEN WEN D[15:0]        CLK    EN   RST_N          TRIM[1:0]
     |                          |      |     |                |
 +---v-----------+         +----v------v-----v---+            |
 | input latches,|<--------| wake sequencer (VDD)|            |
 | control (VVDD)|  SLEEP  | kit cells, from SV  |--> READY   |
 +--+-------+----+         +--+-----------+------+            |
    |WLEN   |PRE_N            |HDR_*_N    |SLEEP              |
 +--v-------v----+       +----v-----+     |                   |
 | NAND decoder, |       | PMOS     |==> VVDD (periphery)     |
 | WL drivers,   |       | header   |                         |
 | replica WL drv|       +----------+                         |
 +--+--------+---+ WL clamps (VDD, gate SLEEP)                |
    |WL[15:0]|RWL                                            |
 +--v--------v---------------------------+                    |
 | 6T array 16 x 16 (VDD) | replica chain |<-------------------+
 |                        | 4 MDRBD stages|--> SAE driver --> SAE
 +--+---------------------+---------------+
    |BL/BLB[15:0]
 +--v------------------------------------+
 | precharge, write drivers, sense amps  |
 | (VVDD); output latches (VDD) --> Q    |
 +---------------------------------------+
```

## Results

The datasheet, doc/datasheet.md, gives the macro's pins, operation, timing and trim table. The table below is build/signoff/sram/spec/table.md of the closing CI run (`bash .ci/run` in a clean clone of commit 5aeab78 with an empty HOME, which ran `signoff run` on every configuration in 51.2 minutes of wall time). The replica column with its trim rows, the reference replica bitline, the sense amplifiers, the column precharges and the write drivers are simulated from their extracted layouts, and every other cell from its schematic with estimated wire loads. signoff prints such rows as "on the schematic" because not every cell of the macro is drawn. All three configurations gave SIGNOFF PASS: signoff/sram.toml with its three planted faults caught, and signoff/replica_chain.toml and signoff/sense_amp.toml, the configurations of the drawn blocks, with their DRC, LVS and rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read back, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors on checkerboard and inverse | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Read access time, clock to valid data, extracted core | at most 8 | 2.8484 | ns | ss_cold | 1.1837 | 2.8484 | met on the schematic |
| Read access time, stretch, extracted core | at most 5 | 2.8484 | ns | ss_cold | 1.1837 | 2.8484 | met on the schematic (stretch) |
| SAE delay sigma, four-stage dual replica bitline | no limit | 0.040712 | ns | ss_cold, sigma of 40 samples | 0.040712 | 0.040712 | measured on the schematic (stretch) |
| SAE delay sigma, single replica bitline of equal rows (reference) | no limit | 0.080735 | ns | ss_cold, sigma of 40 samples | 0.080735 | 0.080735 | measured on the schematic (stretch) |
| Smallest bitline differential at SAE firing across the mismatch run | at least 100 | 1498.6 | mV | ss_cold sample 13 | 1498.6 | 1501.9 | met on the schematic |
| Read static noise margin, no mismatch, schematic | at least 120 | 303.05 | mV | sf_cold | 303.05 | 413.37 | met on the schematic |
| Wake-up from enable to first correct read, 20 MHz clock | at most 250 | 200.72 | ns | ss_cold | 199.1 | 200.72 | met on the schematic |
| Retained bits read wrong after sleep and wake-up | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Supply current, 20 MHz, alternating read and write | at most 200 | 87.253 | uA | tt | 87.253 | 87.253 | met on the schematic |
| Sleep supply current | at most 5 | 2.343 | uA | ff_hot | 2.343 | 2.343 | met on the schematic |
| Sense amplifier offset sigma | at most 10 | 8.6475 | mV | tt, sigma of 40 samples | 8.6475 | 8.6475 | met on the schematic (stretch) |
| Real-number model against the transistors, read access time | at most 10 | 2.0453 | % | ss_cold | 1.3212 | 2.0453 | met on the schematic |
| Self-checking bench of the wake-up sequencer and the macro model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the sequencer's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack, slow Liberty corner, 5% derate | at least 0 | 2.8696 | ns | tt | 2.8696 | 2.8696 | met |
| Hold slack, slow Liberty corner, 5% derate | at least 0 | 1.2423 | ns | tt | 1.2423 | 1.2423 | met |
| Setup slack, fast Liberty corner, 5% derate | at least 0 | 6.9973 | ns | tt | 6.9973 | 6.9973 | met |
| Hold slack, fast Liberty corner, 5% derate | at least 0 | 0.2525 | ns | tt | 0.2525 | 0.2525 | met |
| Highest unaddressed wordline during an access, 10% of the lowest supply | at most 0.15 | 0.0062 | V | ff_hot | 0.0028 | 0.0062 | met on the schematic |
| Wrong reads of a stored 1 and a stored 0 across the mismatch run | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | met on the schematic |
| Wrong reads across the mismatch run at the recommended trim code 11 | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | met on the schematic |
| Smallest step of RWL to SAE between adjacent trim codes, half the chain's largest sigma at ss_cold | at least 20.4 | 78.852 | ps | ss_cold | 78.852 | 78.852 | met on the schematic |
| Sequencer outputs outside the state table, wake-up and sleep entry on CLK edges 3 ns apart | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |

The SAE sigma ratio (goal at most 0.7, budget 0.55 at 40 samples) is 0.504. The access splits as below, from the same run. The code 00 columns are rw, worst over the reads that toggle every bit, reads in the cycle after a write included. The code 11 column is the recommended trim code, from the model bench's transistor run (the worse of two reads, each right after a write), and the model errors are the model bench's at each code.

| Corner | rw access, code 00 (ns) | CLK to WL (ns) | WL to SAE (ns) | SAE to Q (ns) | Access, code 11 (ns) | Model error, code 00 / 11 (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.54 | 0.50 | 0.71 | 0.34 | 1.19 | 1.12 / 1.47 |
| ss_cold | 2.85 | 0.87 | 1.34 | 0.64 | 2.27 | 1.28 / 2.05 |
| ff_hot | 1.18 | 0.40 | 0.53 | 0.26 | 0.92 | 1.06 / 1.34 |
| sf_cold | 2.36 | 0.79 | 0.99 | 0.58 | 1.90 | 1.78 / 1.93 |
| fs_hot | 2.29 | 0.72 | 1.12 | 0.45 | 1.78 | 1.03 / 1.32 |

rw's access carries the error of its step control (500 ps limit, default trtol): against a 5 ps run on the model bench's sequence it reads 2.2% to 2.6% late at ss_cold and 7.5% to 8.2% late at ff_hot at code 00, so its figures are pessimistic by about that much; rw itself was not run at 5 ps (doc/notes/step-control.md). The model bench's transistor run, which gives the code 11 column and the model errors, is within 0.87% of a 5 ps run at both corners. The model's error is taken against that run (doc/notes/model-agreement.md), not against rw.

| Drawn block | Configuration | Row | Worst (extracted) | Verdict |
| --- | --- | --- | --- | --- |
| replica_column (with its trim rows and trim switches), replica_reference and their leaves, precharge, write_driver, sense_amp | signoff/replica_chain.toml | RWL to SAE at most 1.4 ns at code 00 | 1.394 ns at ss_cold | SIGNOFF PASS |
| sense_amp | signoff/sense_amp.toml | offset sigma at most 10 mV, 40 samples | 8.67 mV at ff_hot | SIGNOFF PASS |

| Planted fault | Patch | Caught by |
| --- | --- | --- |
| bitcell pull-down and access widths swapped | tests/faults/bitcell_swapped_widths.patch | read_snm |
| the macro's SAE wire estimate typed as 1p | tests/faults/sae_wire_units.patch | model_agreement |
| READY one edge early in the wake sequencer | tests/faults/sequencer_early_ready.patch | logic_bench |
| the stage cuts of the replica column's layout bridged by bitline joins one row too long | tests/faults/replica_stage_cut.patch | replica_chain's LVS |

![read access at tt](doc/read_tt.png) ![read butterfly at tt](doc/butterfly_tt.png)

The read was drawn by doc/plots.py from the tt waveforms of the closing CI run of commit 5aeab78, and the butterfly from the tt run of commit 60822ee, whose snm bench and bitcell are unchanged and gave the same SNM in the run of 5aeab78; `make plots` draws both anew. The layout views below were drawn by doc/layout_png.py (`make layout-plots`) from the GDS of signoff's extraction.

![sense amplifier](doc/layout_sense_amp.png) ![replica column](doc/layout_replica_column.png) ![reference replica bitline](doc/layout_replica_reference.png)

signoff/pending lists what is not met: the CI run's wall time (51.2 minutes against an aim of 30), the memory of a whole-macro run (a tool item: 3.1 GB each, from the kit parameters that signoff's header includes, so the Makefile runs at most six at once), and the drawn sense amplifier's mean offset. Runs outside CI (the trim sweep, the access sweep, the read path under mismatch, setup and hold, the 300-sample mismatch run, the rows-only share, the range crossings, the capacitance split, the write check and the step-control comparisons) are recorded in doc/notes/ and the datasheet; the access sweep, the read path under mismatch and setup and hold were run on the earlier replica column and have not been run again.

## Tools

The project needs ngspice, xschem, Magic, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME` and KLayout (for the sequencer's flow and its DRC), Python 3 with NumPy and pytest, the SKY130 PDK under
`PDK_ROOT` (sky130A) and `signoff`, the sign-off command installed on the design machines. `signoff run` ends with
one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

| Command | What it does |
| --- | --- |
| `make sim` | netlists the leaf cells, synthesises the sequencer, and runs the whole macro at the typical corner, printing its bit errors and access time |
| `make test` | what CI runs: checks the generated files, runs pytest, and runs `signoff run` on every configuration in `signoff/` |
| `make layouts` | draws the drawn blocks in Magic from `layout/*.tcl` into `build/layout/` |
| `make flow` | the wake sequencer through the stock OpenROAD flow into `build/flow`, with its violations and slacks |
| `make trim-sweep`, `make access-sweep`, `make pin-timing` | the datasheet's runs outside CI: mc at every trim code, the model bench over supply and temperature, and setup and hold of the inputs |
| `make mc-300`, `make share`, `make crossings` | the runs outside CI recorded in `doc/notes/studies.md` |
| `make plots`, `make datasheet-plots`, `make layout-plots` | the curves of the README and the datasheet (matplotlib is needed here only) and the layout views |

## Layout of the sources

| Folder | Contents |
| --- | --- |
| `cells/` | leaf cells, xschem schematics and symbols, edited in xschem |
| `spice/` | hand-written SPICE levels above the leaves (`io_column`, `replica_column` and `replica_reference`, which are also the schematics of the drawn cores, `replica_chain`, `replica_single`, `sram16x16`); `array.spice` and `row_decoder.spice` are generated by `make_array.py` and `make_row_decoder.py` |
| `rtl/` | the wake sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the macro, with the sequencer's RTL inside it |
| `flow/` | the Yosys script and the netlister that turns the synthesised sequencer into kit cells for ngspice, and the configuration, constraints and timing script of its stock OpenROAD flow (`flow/orfs/`) |
| `benches/` | ngspice decks; generated by the scripts beside them are the PWL stimulus of the whole-macro benches (`make_sequences.py`), the offset staircase, the decoder stimulus, the rows-only mismatch deck `replica_share.sp` and the model bench's read-path deck `model_readpath.sp`; the Icarus testbenches of the model (`logic_tb.sv`, `reset_tb.sv`, `model_tb.sv`); `studies.toml` and `pin_timing.toml` are configurations of runs outside CI |
| `layout/` | one Magic script for each drawn block, with the build order of its subcells in `*.mk` |
| `sram16x16/` | Python measurement: bit errors, access time and its parts, wake-up time, SNM; the commands of the model, logic, flow and pin-timing benches |
| `signoff/` | the sign-off configurations (`sram.toml` for the macro, `replica_chain.toml` and `sense_amp.toml` for the drawn blocks), the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `doc/` | the design review table, design notes, and the plots with the scripts that draw them |
