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

The table is spec/table.md of the CI run of 2026-12-23 (`bash .ci/run` in a clean clone of commit 1546326, which
ran `signoff run signoff/sram.toml`). Every figure is from the schematic netlists with estimated wire loads. The
replica chain and the sense amplifier are not drawn yet, so no figure is from an extracted layout, although two
rows of the specification ask for the extracted core. The verdict was SIGNOFF OPEN, with the model, logic and flow
rows listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read back, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors on checkerboard and inverse | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Read access time, clock to valid data, extracted core | at most 8 | 4.8624 | ns | ss_cold | 1.747 | 4.8624 | met on the schematic |
| Read access time, stretch, extracted core | at most 5 | 4.8624 | ns | ss_cold | 1.747 | 4.8624 | met on the schematic (stretch) |
| SAE delay sigma, four-stage dual replica bitline | no limit | 0.076732 | ns | ss_cold, sigma of 40 samples | 0.076732 | 0.076732 | measured on the schematic (stretch) |
| SAE delay sigma, single replica bitline of equal rows (reference) | no limit | 0.17388 | ns | ss_cold, sigma of 40 samples | 0.17388 | 0.17388 | measured on the schematic (stretch) |
| Smallest bitline differential at SAE firing across the mismatch run | at least 100 | 1507.3 | mV | ss_cold sample 28 | 1507.3 | 1509.1 | met on the schematic |
| Read static noise margin, no mismatch, schematic | at least 120 | 303.05 | mV | sf_cold | 303.05 | 413.37 | met on the schematic |
| Wake-up from enable to first correct read, 20 MHz clock | at most 250 | 202.79 | ns | ss_cold | 199.72 | 202.79 | met on the schematic |
| Retained bits read wrong after sleep and wake-up | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Supply current, 20 MHz, alternating read and write | at most 200 | 75.927 | uA | tt | 75.927 | 75.927 | met on the schematic |
| Sleep supply current | at most 5 | 3.1967 | uA | ff_hot | 3.1967 | 3.1967 | met on the schematic |
| Sense amplifier offset sigma | at most 10 | 8.1832 | mV | tt, sigma of 40 samples | 8.1832 | 8.1832 | met on the schematic (stretch) |
| Real-number model against the transistors, read access time | at most 10 |  | % |  |  |  | not measured |
| Self-checking bench of the wake-up sequencer and the macro model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the sequencer's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Setup slack, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The SAE sigma ratio (goal at most 0.7) is 0.441. The access time splits as below, worst over the reads that toggle
every bit, from the same run.

| Corner | Access (ns) | CLK to WL (ns) | WL to SAE (ns) | SAE to Q (ns) | Highest unaddressed WL (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 2.38 | 0.49 | 1.21 | 0.69 | 0.005 |
| ss_cold | 4.86 | 0.86 | 2.42 | 1.58 | 0.003 |
| ff_hot | 1.75 | 0.40 | 0.84 | 0.51 | 0.007 |
| sf_cold | 3.85 | 0.79 | 1.60 | 1.47 | 0.003 |
| fs_hot | 3.64 | 0.72 | 1.88 | 1.04 | 0.004 |

![read access at tt](doc/read_tt.png) ![read butterfly at tt](doc/butterfly_tt.png)

The two plots were drawn by doc/plots.py from the tt waveforms of the same CI run (schematic); `make plots` draws them anew.

## Tools

The project needs ngspice, xschem, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, the SKY130 PDK under
`PDK_ROOT` (sky130A) and `signoff`, the sign-off command installed on the design machines. `signoff run` ends with
one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

| Command | What it does |
| --- | --- |
| `make sim` | netlists the leaf cells, synthesises the sequencer, and runs the whole macro at the typical corner, printing its bit errors and access time |
| `make test` | what CI runs: checks the generated files, runs pytest, and runs `signoff run` on every configuration in `signoff/` |

## Layout of the sources

| Folder | Contents |
| --- | --- |
| `cells/` | leaf cells, xschem schematics and symbols, edited in xschem |
| `spice/` | hand-written SPICE levels above the leaves (`io_column`, `replica_chain`, `row_decoder`, `sram16x16`); `array.spice` is generated by `make_array.py` |
| `rtl/` | the wake sequencer in SystemVerilog |
| `flow/` | the Yosys script and the netlister that turns the synthesised sequencer into kit cells for ngspice |
| `benches/` | ngspice decks; the PWL stimulus of the whole-macro benches is generated by `make_sequences.py` |
| `sram16x16/` | Python measurement: bit errors, access time and its parts, wake-up time, SNM |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the datasheet and design notes |
