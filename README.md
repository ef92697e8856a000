# sram16x16

sram16x16 is a 256-bit single-port 6T SRAM hard macro for SKY130, organised as 16 words of 16 bits with no column
multiplexing. It holds the power sequencer's program and trim words of a power-management chip on the always-on
supply VDD (1.5 V to 1.95 V, nominal 1.8 V, -40 C to 85 C), keeps them through sleep, and reads correctly from the
first access after wake-up. The sense amplifiers are fired by a four-stage multi-stage dual replica bitline (MDRBD)
chain, after "Multi-stage dual replica bit-line delay technique for process-variation-robust timing of low voltage
SRAM sense amplifier" (Tan et al., Section 3), which narrows the spread of the sense-enable delay by about the square
root of 2M against a single replica bitline.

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

The datasheet, doc/datasheet.md, gives the macro's pins, operation and timing. The table is build/signoff/sram/spec/table.md of the closing CI run (`bash .ci/run` in a clean clone of commit 95f5c53 with an empty HOME, which ran `signoff run` on every configuration in 37.2 minutes of wall time). The replica column, the reference replica bitline, the sense amplifiers, the column precharges and the write drivers are simulated from their extracted layouts, and every other cell from its schematic with estimated wire loads. signoff prints such rows as "on the schematic" because not every cell of the macro is drawn. All three configurations gave SIGNOFF PASS: signoff/sram.toml with its three planted faults caught, and signoff/replica_chain.toml and signoff/sense_amp.toml, the configurations of the drawn blocks, with their DRC, LVS and rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read back, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors on checkerboard and inverse | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Read access time, clock to valid data, extracted core | at most 8 | 2.8202 | ns | ss_cold | 1.171 | 2.8202 | met on the schematic |
| Read access time, stretch, extracted core | at most 5 | 2.8202 | ns | ss_cold | 1.171 | 2.8202 | met on the schematic (stretch) |
| SAE delay sigma, four-stage dual replica bitline | no limit | 0.041048 | ns | ss_cold, sigma of 40 samples | 0.041048 | 0.041048 | measured on the schematic (stretch) |
| SAE delay sigma, single replica bitline of equal rows (reference) | no limit | 0.074903 | ns | ss_cold, sigma of 40 samples | 0.074903 | 0.074903 | measured on the schematic (stretch) |
| Smallest bitline differential at SAE firing across the mismatch run | at least 100 | 1496.6 | mV | ss_cold sample 8 | 1496.6 | 1501.2 | met on the schematic |
| Read static noise margin, no mismatch, schematic | at least 120 | 303.05 | mV | sf_cold | 303.05 | 413.37 | met on the schematic |
| Wake-up from enable to first correct read, 20 MHz clock | at most 250 | 200.78 | ns | ss_cold | 199.15 | 200.78 | met on the schematic |
| Retained bits read wrong after sleep and wake-up | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Supply current, 20 MHz, alternating read and write | at most 200 | 85.855 | uA | tt | 85.855 | 85.855 | met on the schematic |
| Sleep supply current | at most 5 | 2.3892 | uA | ff_hot | 2.3892 | 2.3892 | met on the schematic |
| Sense amplifier offset sigma | at most 10 | 8.6475 | mV | tt, sigma of 40 samples | 8.6475 | 8.6475 | met on the schematic (stretch) |
| Real-number model against the transistors, read access time | at most 10 | 3.605 | % | fs_hot | 0.1052 | 3.605 | met on the schematic |
| Self-checking bench of the wake-up sequencer and the macro model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the sequencer's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack, slow Liberty corner, 5% derate | at least 0 | 2.4217 | ns | tt | 2.4217 | 2.4217 | met |
| Hold slack, slow Liberty corner, 5% derate | at least 0 | 1.2272 | ns | tt | 1.2272 | 1.2272 | met |
| Setup slack, fast Liberty corner, 5% derate | at least 0 | 6.9434 | ns | tt | 6.9434 | 6.9434 | met |
| Hold slack, fast Liberty corner, 5% derate | at least 0 | 0.2533 | ns | tt | 0.2533 | 0.2533 | met |
| Highest unaddressed wordline during an access, 10% of the lowest supply | at most 0.15 | 0.0064 | V | ff_hot | 0.0027 | 0.0064 | met on the schematic |
| Wrong reads of a stored 1 and a stored 0 across the mismatch run | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | met on the schematic |

The SAE sigma ratio (goal at most 0.7, budget 0.55 at 40 samples) is 0.548. The access time splits as below, worst over the reads that toggle every bit, from the same run.

| Corner | Access (ns) | CLK to WL (ns) | WL to SAE (ns) | SAE to Q (ns) | Model access (ns) | Model error (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.53 | 0.49 | 0.69 | 0.35 | 1.538 | 0.29 |
| ss_cold | 2.82 | 0.87 | 1.33 | 0.62 | 2.831 | 0.45 |
| ff_hot | 1.17 | 0.40 | 0.51 | 0.25 | 1.149 | 2.34 |
| sf_cold | 2.35 | 0.79 | 0.98 | 0.57 | 2.378 | 0.11 |
| fs_hot | 2.24 | 0.72 | 1.07 | 0.45 | 2.316 | 3.61 |

The model's error is taken against the model bench's own transistor run of one write and two reads (doc/notes/model-agreement.md), not against rw.

| Drawn block | Configuration | Row | Worst (extracted) | Verdict |
| --- | --- | --- | --- | --- |
| replica_column, replica_reference and their leaves, precharge, write_driver, sense_amp | signoff/replica_chain.toml | RWL to SAE at most 1.4 ns | 1.365 ns at ss_cold | SIGNOFF PASS |
| sense_amp | signoff/sense_amp.toml | offset sigma at most 10 mV, 40 samples | 8.67 mV at ff_hot | SIGNOFF PASS |

| Planted fault | Patch | Caught by |
| --- | --- | --- |
| bitcell pull-down and access widths swapped | tests/faults/bitcell_swapped_widths.patch | read_snm |
| the macro's SAE wire estimate typed as 1p | tests/faults/sae_wire_units.patch | model_agreement |
| READY one edge early in the wake sequencer | tests/faults/sequencer_early_ready.patch | logic_bench |
| the stage cuts of the replica column's layout bridged by bitline joins one row too long | tests/faults/replica_stage_cut.patch | replica_chain's LVS |

![read access at tt](doc/read_tt.png) ![read butterfly at tt](doc/butterfly_tt.png)

The two plots were drawn by doc/plots.py from the tt waveforms of the closing CI run of commit 60822ee, whose rw and snm benches and circuits are those of 95f5c53; `make plots` draws them anew. The layout views below were drawn by doc/layout_png.py (`make layout-plots`) from the GDS of signoff's extraction.

![sense amplifier](doc/layout_sense_amp.png) ![replica column](doc/layout_replica_column.png) ![reference replica bitline](doc/layout_replica_reference.png)

signoff/pending lists what is not met: the CI run's wall time (37.2 minutes against an aim of 30), the trim codes' small effect on the SAE delay, the sequencer's slow HDR_MAIN_N edge, and the drawn sense amplifier's mean offset. Runs outside CI (the trim sweep, the access sweep, the read path under mismatch, setup and hold, the 300-sample mismatch run, the rows-only share, the range crossings, the capacitance split and the write check) are recorded in doc/notes/ and the datasheet.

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
