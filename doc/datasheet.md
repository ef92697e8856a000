# sram16x16 datasheet

sram16x16 is a 256-bit single-port 6T SRAM hard macro for SKY130 (sky130A), organised as 16 words of 16 bits with no column multiplexing. It holds the power sequencer's program and trim words on the always-on supply VDD, keeps them through sleep, and reads correctly from the first access after wake-up. Every access is self-timed from the rising edge of CLK. The sense amplifiers are fired by a four-stage multi-stage dual replica bitline (MDRBD) chain, after "Multi-stage dual replica bit-line delay technique for process-variation-robust timing of low voltage SRAM sense amplifier" (Tan et al., Section 3), which narrows the spread of the sense-enable (SAE) delay against a single replica bitline.

| Quantity | Value |
| --- | --- |
| Organisation | 16 words of 16 bits, one read or write port |
| Supply | VDD 1.5 V to 1.95 V, nominal 1.8 V |
| Temperature | -40 C to 85 C |
| Devices | sky130_fd_pr logic devices (nfet_01v8, pfet_01v8) and sky130_fd_sc_hd cells for the wake sequencer |
| Clock | 20 MHz in the application; the benches use cycles down to 15 ns |

## Design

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

The array, the replica column, the wordline clamps, the output latches and the wake sequencer are on the always-on VDD. The input latches, control, decoder and wordline drivers, bitline precharge, write drivers, sense amplifiers and SAE driver are on VVDD, behind a two-stage PMOS header that the wake sequencer turns off in sleep. Every signal that crosses from VVDD into a VDD gate is held by SLEEP.

The replica column holds 16 replica rows at the array's pitch, cut into four stages of four rows. In each stage the two bitlines of a row are joined into one doubled replica bitline, so a stage at the default code has two read paths on half a bitline's load. Each stage's inverter drives the next stage's replica wordline, and the fourth drives the SAE driver. The spread of the four stages adds in quadrature, so the chain's SAE delay varies less than that of a single replica bitline of equal rows, which serves as the reference in the mismatch bench. The reference is drawn from the same replica row, precharge and inverter layouts as the chain.

The macro has no feedback amplifier and no self-biased block. The sense amplifiers are clocked latches reset every cycle and the header is switched, so no stability or start-up run applies.

## Pins

| Pin | Direction | Domain | Function |
| --- | --- | --- | --- |
| VDD, VSS | supply | | always-on rail and ground |
| CLK | in | VDD and VVDD | clock; an access starts on the rising edge |
| CEN | in | VVDD | chip enable, active low |
| WEN | in | VVDD | write enable, active low |
| A[3:0] | in | VVDD | word address |
| D[15:0] | in | VVDD | write data |
| Q[15:0] | out | VDD | read data; changes only on reads, holds through sleep, 0 after RST_N |
| EN | in | VDD | 1 requests the awake state, 0 sleep |
| RST_N | in | VDD | asynchronous reset of the sequencer and the output latches, active low |
| READY | out | VDD | 1 while accesses are accepted |
| TRIM[1:0] | in | VDD | static SAE trim; 00 is the default code |

EN, CEN, WEN, A and D are synchronous to CLK. EN is not synchronised inside the macro. RST_N should be released with EN at 0.

## Operation

A, CEN, WEN and D pass through latches that are transparent while CLK is low and no access is active, so the predecoders settle before the edge. An access is accepted at a rising edge of CLK when CEN is 0 and READY was 1 before the edge. The control turns the bitline precharge off and raises WLEN, the decoder raises the addressed wordline, and a replica wordline driver of the same design and load raises RWL. In a read, the cell discharges BL or BLB while the replica chain runs. The fourth stage fires the SAE driver, the 16 voltage-latch sense amplifiers resolve, and the output latches take the result onto Q. SAE then ends the access, the precharge restores the bitlines and the chain resets itself. A write uses the same self-timed pulse, with the write drivers pulling the 0 side of each pair low while the output latches stay closed.

```
            ______          ______          ______
 CLK  _____|      |________|      |________|      |_____
      ___ _______________ _______________ _____________
 A    ___X___ row r _____X___ row s _____X_____________
      ___                                 _____________
 CEN     |_______________________________|
      _________________________________________________
 WEN  (1: reads of rows r and s)
                 ____            ____
 WL   __________|    |__________|    |_________________
                   __              __
 SAE  ____________|  |____________|  |_________________
      ________________________ ________________ _______
 Q    ______ previous ________X____ word r ____X_ s ___
           |<- t_access ->|        |<- t_access ->|
```

The read access t_access runs from CLK at 50% to the last Q bit at 50%. It splits into CLK to WL, WL to SAE and SAE to Q. In a write cycle Q keeps the last word read.

![a read at tt](read_tt.png)

The plot is one read of the rw bench at tt, drawn by doc/plots.py from the waveforms of the closing CI run of commit 5aeab78 (drawn core extracted; `make plots` draws it anew from a fresh run).

### Wake-up and sleep entry

The wake sequencer steps the header on in three edges after it samples EN at 1: the weak header stage at the first, the main stage at the second, and READY with SLEEP low at the third. The first access is accepted at the fourth edge. Sleep is entered in the reverse order. At the edge that samples EN at 0, READY falls, and an access accepted at that same edge completes. SLEEP rises one edge later and the headers turn off one edge after that. EN sampled at 0 for one or two edges returns READY at the next edge that samples it at 1 without turning the headers off, and three low samples give a full wake-up.

| Edge of CLK after EN rises | Sequencer action | At 20 MHz, from the edge before EN rises |
| --- | --- | --- |
| 1 | weak header on, VVDD discharge off | 50 ns |
| 2 | main header on | 100 ns |
| 3 | SLEEP low, READY high | 150 ns |
| 4 | first access accepted | 200 ns |

| Edge of CLK after EN falls | Sequencer action |
| --- | --- |
| 1 | READY low; an access accepted at this edge completes |
| 2 | SLEEP high |
| 3 | both header stages off, VVDD discharge on |

The sequencer's next state reads only its own flops, and READY, SLEEP and the header gates are driven by kit buffers outside the next-state logic (a buf_16 on HDR_MAIN_N), so a wake-up and a sleep entry follow the state table on CLK edges 3 ns apart (bench sequencer, doc/notes/sequencer-header-drive.md). The second edge of a wake-up must come at least 20 ns after the first, so that the weak header stage has brought VVDD to 95% of VDD (17.4 ns at sf_cold) before the main stage closes. With those two edges 3 ns apart the main stage closes onto VVDD at 29% to 55% of VDD and the macro draws a peak of up to 38 mA from VDD at ff_hot, against 3.7 mA with edges 50 ns apart (sequencer bench at sf_cold and ff_hot, schematic header, 2026-12-24). No other edge of a wake-up or a sleep entry has a spacing limit.

The wake bench (benches/wake.sp) writes four rows, sleeps for 12 cycles, wakes at 20 MHz and reads them back. Its wake-up time, from the CLK edge after which EN rises to the first correct read, is given under Timing.

## Timing

Every figure below names its run. The replica column, the reference replica bitline, the sense amplifiers, the column precharges and the write drivers are simulated from their extracted layouts (capacitance only) and every other cell from its schematic with estimated wire loads; signoff prints such rows as "on the schematic" because not every cell of the macro is drawn. The whole-macro benches limit the transient step to 500 ps, rw and active with ngspice's default trtol and wake with trtol 1 (doc/notes/wake-step-flip.md). Against a 5 ps run of the same macro on the model bench's sequence, that step control reads 2.2% to 2.6% late at ss_cold and 7.5% to 8.2% late at ff_hot at code 00, so their access figures are that much pessimistic; rw itself was not run at 5 ps. The model bench's transistor run (500 ps with trtol 1) is within 0.87% of a 5 ps run at both corners, and its block runs, mc and replica_chain within 1% (doc/notes/step-control.md, runs of 2026-12-24).

### Read access by corner

From the closing CI run of commit 5aeab78 (`signoff run signoff/sram.toml`), on transistors with the drawn core extracted. The access at code 00 is bench rw: all 16 rows written and read in both passes of a checkerboard at a 15 ns cycle, with reads in the cycle after a write of the same row and of another, Q loaded by a kit flop and 10 fF; the access is the worst over the reads that toggle every bit. The access at the recommended code 11 is the model bench's transistor run: the worse of its two reads at code 11, each in the cycle after a write (the row just written, and another row), every bit of Q moving.

| Corner | Process, VDD, temperature | Access, code 00 (ns) | CLK to WL (ns) | WL to SAE (ns) | SAE to Q (ns) | Access, code 11 (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | tt, 1.8 V, 25 C | 1.54 | 0.50 | 0.71 | 0.34 | 1.19 |
| ss_cold | ss, 1.5 V, -40 C, high R and C | 2.85 | 0.87 | 1.34 | 0.64 | 2.27 |
| ff_hot | ff, 1.95 V, 85 C, low R and C | 1.18 | 0.40 | 0.53 | 0.26 | 0.92 |
| sf_cold | sf, 1.5 V, -40 C | 2.36 | 0.79 | 0.99 | 0.58 | 1.90 |
| fs_hot | fs, 1.5 V, 85 C | 2.29 | 0.72 | 1.12 | 0.45 | 1.78 |

rw's figures carry the error of its step control (500 ps limit, default trtol): measured against a 5 ps run on the model bench's sequence, it reads 2.2% to 2.6% late at ss_cold and 7.5% to 8.2% late at ff_hot at code 00, so the code 00 column is pessimistic by about 0.07 ns at ss_cold and 0.09 ns at ff_hot (doc/notes/step-control.md; rw itself was not run at 5 ps). The code 11 column comes from a run within 0.87% of a 5 ps run at both corners. At code 00 the same converged run gives 2.76 ns at ss_cold and 1.11 ns at ff_hot.

The specification's limit is 8 ns (stretch 5 ns) at every corner.

A read whose sense amplifiers fire the same way as in the write of the cycle before, that is a read of the word just written from the same row or from another, is about 16 ps slower at ss_cold, all of it from SAE to SO. The middle node of each output pull-up keeps the charge of the last firing (doc/notes/read-after-write.md). rw reads rows in the cycle after a write, of the same row and of another, so its access figure is the worst over such reads too. The model's SAE to Q comes from plain reads, and the model bench's error covers the reads after writes that its transistor run makes.

### Read access against supply and temperature

The sweeps below, the mismatch run and the setup and hold search were run on the earlier replica column, whose trim rows had their own wordlines from NAND gates. At code 00 the present chain's WL to SAE is 1.394 ns at ss_cold against 1.365 ns then (replica_chain, extracted), so these figures are about 2% fast on WL to SAE at code 00, some 30 ps of the access at ss_cold. They have not been run again.

The model bench's transistor run (a write and two reads that move every bit of Q, drawn core extracted) and the model built from its block runs, swept at the tt process (`make access-sweep`, runs build/studies/access-vdd and access-temp of 2026-12-24; `signoff sim signoff/sram.toml model --corner tt --at vdd=...` and `--at temp=...`). The supply sweep is at 25 C and the temperature sweep at 1.8 V. The access is the worst of the two reads.

| Point | 1.5 V | 1.65 V | 1.8 V | 1.95 V | -40 C | 25 C | 85 C |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Transistors (ns) | 2.182 | 1.799 | 1.534 | 1.339 | 1.492 | 1.534 | 1.596 |
| Model (ns) | 2.191 | 1.765 | 1.538 | 1.351 | 1.468 | 1.538 | 1.584 |

![read access against supply and temperature](access_sweeps.png)

### Read access under mismatch

The main figure of the macro is its read access under mismatch. The read path from the CLK pin to Q (the model bench's read-path deck: clock buffer, input latches, access control, decoder, replica chain and two read columns into their output latches, each Q loaded by a kit flop and 10 fF) was run with 40 fixed-seed mismatch samples at ss_cold on every device (`make mismatch-access`, run build/studies/mismatch-access of 2026-12-24, drawn core extracted, 500 ps step limit as in the whole-macro benches).

| Figure at ss_cold, 40 samples | Fastest | Slowest | Sigma |
| --- | --- | --- | --- |
| Read access, CLK to the slower of a rising and a falling Q (ns) | 2.73 | **3.01** | 0.062 |
| CLK to WL (ns) | 0.841 | 0.910 | 0.017 |
| WL to SAE (ns) | 1.225 | 1.429 | 0.049 |
| SAE to a rising Q (ns) | 0.592 | 0.771 | 0.033 |

The slowest of the 40 samples reads in 3.01 ns against the specification's 8 ns (stretch 5 ns). Without mismatch the same deck gives 2.83 ns.

### Setup and hold

Setup and hold of each synchronous input to the rising edge of CLK, both at the pins, from the pin-timing search (`make pin-timing`, run build/studies/pin-timing of 2026-12-24, doc/notes/pin-timing.md). A block bench of the input path (clock buffer, all input latches, access control, rpre_gate, decoder with its wordline loads, and the replica chain that ends each access) is searched by bisection for each input and both of its directions. An address passes when the addressed wordline rises and no other wordline passes 10% of VDD, data when the latched bit holds through the write pulse, CEN and WEN when the access is taken or refused and is a write or a read as set up, and EN when the sequencer takes the state that EN set up. The drawn replica column and reference are extracted, the rest is schematic, and the search resolves about 30 ps. A negative setup means that the input may change after the edge, and a negative hold that it may change before it.

| Input | tt | ss_cold | ff_hot | sf_cold | fs_hot | Worst |
| --- | --- | --- | --- | --- | --- | --- |
| A setup (ns) | -0.078 | -0.150 | -0.073 | -0.064 | -0.111 | -0.064 |
| A hold (ns) | 0.440 | 0.769 | 0.344 | 0.704 | 0.562 | 0.769 |
| D setup (ns) | -0.116 | -0.150 | -0.107 | -0.094 | -0.221 | -0.094 |
| D hold (ns) | 0.440 | 0.769 | 0.346 | 0.701 | 0.562 | 0.769 |
| CEN setup (ns) | 0.099 | 0.192 | 0.072 | 0.137 | 0.162 | 0.192 |
| CEN hold (ns) | 0.443 | 0.773 | 0.375 | 0.701 | 0.594 | 0.773 |
| WEN setup (ns) | 0.014 | -0.112 | 0.014 | -0.064 | 0.010 | 0.014 |
| WEN hold (ns) | 0.380 | 0.710 | 0.318 | 0.644 | 0.502 | 0.710 |
| EN setup (ns) | 0.143 | 0.274 | 0.114 | 0.217 | 0.204 | 0.274 |
| EN hold (ns) | 0.009 | -0.008 | 0.026 | -0.033 | 0.056 | 0.056 |

The input latches close on the clock edge, so every latched input needs a hold of up to 0.77 ns and almost no setup. EN goes straight to the sequencer's clock gate and flops, which sample it with about 0.27 ns of setup. The macro's benches launch every input 2 ns after the edge that precedes the one that takes it, which meets every figure of the table.

### Wake-up

From the closing CI run of commit 5aeab78 (bench wake, transistors, drawn core extracted, 500 ps step limit with trtol 1): wake-up from the edge after which EN rises to the first correct read. The bench writes four rows, sleeps for 12 cycles with TRIM moved to 11 and back while asleep, wakes at 20 MHz and reads the four rows back at code 00.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| Wake-up (ns) | 199.5 | 200.7 | 199.1 | 200.2 | 200.2 |
| First read's access (ns) | 1.46 | 2.75 | 1.11 | 2.20 | 2.24 |
| Retained bits read wrong | 0 | 0 | 0 | 0 | 0 |

The first closing CI run of this release (commit f4e884e) ran the wake bench with the default trtol and read row 15 wrong at fs_hot: a 1.5 ns step in the wake-up ramp flipped the row in the simulator's solution while its wordline stayed at 0 V. Runs of the same deck with trtol 1 and with a 50 ps limit kept every bit (doc/notes/wake-step-flip.md), and the bench now runs with trtol 1. The first read's access here is 0.05 to 0.16 ns shorter than rw's access at the same corner: rw's figure is the worst of many reads, reads right after writes among them, and rw runs with the default trtol, which reads late.

The specification's limit is 250 ns with a 20 MHz clock.

## SAE timing and trim

### SAE delay under mismatch

The mc bench runs the chain and the reference single replica bitline side by side from wordline drivers of one kind and load, each firing 16 sense amplifiers on its SAE wire, with 40 fixed-seed mismatch samples at ss_cold. The SAE delay is taken from RWL at 50% to SAE at 50% at the far sense amplifier. The figures and the histogram below are from the code 00 part of the trim sweep (`make trim-sweep`, doc/notes/trim-sweep.md, 2026-12-24), on transistors with the drawn chain and reference extracted; doc/plots.py drew the histogram from the runs' logs (`make datasheet-plots`).

| Figure at ss_cold, 40 samples | MDRBD chain | Single replica bitline |
| --- | --- | --- |
| Mean RWL to SAE | 1.383 ns | 0.956 ns |
| Slowest sample | 1.480 ns | 1.139 ns |
| Sigma | 40.7 ps | 80.7 ps |

The sigma ratio is 0.504 (the specification's goal is at most 0.7). A 300-sample run of the earlier column with NAND trim gates gave 0.468 (doc/notes/studies.md). The bitline differential at SAE was at least 1498.6 mV over the samples, against the specification's 100 mV, because the bitlines reach full swing before SAE at every corner.

![SAE delay histograms](sae_histograms.png)

### Trim table

TRIM[1:0] is static and adds read paths to every stage of the chain: TRIM[0] one trim row per stage and TRIM[1] two. Each trim row sits on its stage wordline and conducts only while its trim bit is set. The table is the trim sweep (`make trim-sweep`, doc/notes/trim-sweep.md, run on 2026-12-24, 40 samples at each corner, each sample reading at all four codes in one transient, drawn core extracted). The differential is the smallest signed bitline differential at SAE over the samples.

| Corner | TRIM[1:0] | Read paths per stage | Mean RWL to SAE (ns) | Slowest of 40 (ns) | Sigma (ps) | Sigma ratio | Smallest differential (mV) | Read errors |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 00 | 2 | 1.383 | 1.480 | 40.7 | 0.504 | 1498.6 | 0 |
| ss_cold | 01 | 4 | 1.071 | 1.115 | 22.0 | 0.272 | 1480.4 | 0 |
| ss_cold | 10 | 6 | 0.931 | 0.970 | 14.4 | 0.178 | 1451.0 | 0 |
| ss_cold | 11 | 8 | 0.850 | 0.878 | 11.3 | 0.140 | 1409.7 | 0 |
| ff_hot | 00 | 2 | 0.512 | 0.531 | 8.5 | 0.520 | 1870.0 | 0 |
| ff_hot | 01 | 4 | 0.390 | 0.398 | 4.5 | 0.279 | 1759.9 | 0 |
| ff_hot | 10 | 6 | 0.337 | 0.344 | 3.3 | 0.200 | 1662.9 | 0 |
| ff_hot | 11 | 8 | 0.306 | 0.314 | 2.6 | 0.159 | 1578.0 | 0 |

**The recommended code for every die is 11.** It is the fastest code whose slowest sample keeps the bitline differential at least 100 mV plus six sigmas of the sense amplifier's offset (160 mV at the 10 mV offset limit) at ss_cold and at ff_hot. Code 00 is the default and the code at which the specification's rows are held. The read access at code 11 is given under Timing.

A per-die trim search is not part of this release. On a 16-row bitline the bitlines reach full swing before SAE at every code and corner, so every code reads correctly and a search that watches only Q has no failure to find. A search would need a test mode that makes the margin visible, such as a wordline underdrive or a shortened wordline pulse that limits the bitline swing, so that the fastest code that still reads correctly tells the die's margin.

## Supply current

From the closing CI run of commit 5aeab78, on transistors with the drawn core extracted. The active current is the macro's VDD current at 20 MHz with reads and writes alternating (bench active, tt). The sleep current is the macro's own VDD current in sleep with the clock running at 20 MHz, averaged over whole clock cycles after VVDD has settled (bench wake), at code 00 from 800 to 950 ns and at code 11 from 1000 to 1100 ns of the same sleep.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| Active, 20 MHz (uA) | 87.3 | | | | | 200 at tt |
| Sleep, code 00 (uA) | 0.168 | 0.122 | 2.34 | 0.116 | 1.65 | 5 at ff_hot |
| Sleep, code 11 (uA) | 0.168 | 0.123 | 2.35 | 0.118 | 1.66 | 5 at ff_hot |

These figures are low at tt and the cold corners, where the sequencer's clock draws most of the sleep current. The sequencer's kit cells are simulated from the kit's SPICE netlists, which carry no layout capacitance.

The trim code moves the sleep current by at most 1.1% (sf_cold, 0.116 to 0.118 uA): every trim row conducts only while its stage wordline is high, and the stage wordlines are held low through sleep.

## Noise margin

Read static noise margin without mismatch, bitcell schematic at WL = BL = VDD (bench snm, closing CI run of commit 5aeab78). The specification's limit is 120 mV at every corner.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| Read SNM (mV) | 413 | 384 | 373 | 303 | 404 |

![read butterfly at tt](butterfly_tt.png)

The butterfly is the tt run of the snm bench in the closing CI run of commit 60822ee, drawn by doc/plots.py; the run of commit 5aeab78 gave the same SNM.

The sense amplifier's offset sigma is 8.65 mV over 40 samples at tt (bench offset, the same run; limit 10 mV), and 8.16 to 8.67 mV at tt, ss_cold and ff_hot in signoff/sense_amp.toml. Its mean offset is 1.9 mV at tt and 10.3 mV at ss_cold, from SAEB coupling in the drawn cell. No read depends on it, since the bitlines reach full swing before SAE.

## Real-number model

model/sram16x16.sv is a SystemVerilog model of the macro with its pins, its storage and the wake sequencer's own RTL (rtl/wake_sequencer.sv) inside it. Its timing reads like the read path's equations. WL rises T_CLK_WL after CLK, and the bitline split grows at BL_SLOPE, the cell current over the bitline capacitance, up to the rail. SAE rises T_WL_SAE_k after WL at the trim code k in use, and each Q bit is valid T_SAE_Q_RISE or T_SAE_Q_FALL after SAE, so the access is their sum. A read while READY is 0, and a read whose split at SAE is below SA_OFFSET, give X on Q. Every parameter is a real written by the model bench from block runs at one corner; a model left without them gives X on every read.

| Parameter | Unit | Block run |
| --- | --- | --- |
| VDD | V | the corner's supply |
| T_CLK_WL | ns | read-path deck, CLK pin to the addressed wordline at 50% |
| T_WL_SAE_0 to T_WL_SAE_3 | ns | read-path deck at each trim code, wordline to SAE at 50% |
| BL_SLOPE | V/ns | read-path deck, split of the read column from 50 to 150 mV |
| SA_OFFSET | V | offset staircase of one sense amplifier, magnitude |
| T_SAE_Q_RISE, T_SAE_Q_FALL | ns | read-path deck, SAE to the slowest rising and falling Q, each into a kit flop and 10 fF |

The model bench compares the model with the macro on transistors over writes each followed by a read, at code 00 and at code 11, every read moving every bit of Q (doc/notes/model-agreement.md), and holds the worse of the two codes' errors to the limit of 10%. Its transistor run is within 0.87% of a 5 ps run (doc/notes/step-control.md). The figures below are from the model bench in the closing CI run of commit 5aeab78 (drawn core extracted).

| Corner | Code 00: model / transistors (ns) | Error (%) | Code 11: model / transistors (ns) | Error (%) |
| --- | --- | --- | --- | --- |
| tt | 1.445 / 1.460 | 1.12 | 1.172 / 1.190 | 1.47 |
| ss_cold | 2.729 / 2.764 | 1.28 | 2.222 / 2.268 | 2.05 |
| ff_hot | 1.101 / 1.112 | 1.06 | 0.908 / 0.920 | 1.34 |
| sf_cold | 2.176 / 2.216 | 1.78 | 1.860 / 1.897 | 1.93 |
| fs_hot | 2.218 / 2.241 | 1.03 | 1.754 / 1.778 | 1.32 |

The model is a little fast everywhere, because its SAE to Q comes from plain reads and every timed read of the transistor run follows a write (about 16 ps at ss_cold, see Read access by corner).

The bench writes one parameter set for each corner it runs, left in that corner's run folder as model_parameters_<corner>.svh (build/signoff/sram/spec/model/<corner>/). **A parameter set holds only at its own corner**: the model has no supply or temperature dependence of its own, so a set used at another corner gives that corner's timing wrongly. No set is given for points between the corners.

The logic bench (benches/logic_tb.sv, doc/notes/logic-bench.md) checks the model's function, wake-up staging, refused accesses, sleep entry with an access in flight, EN low for one, two and three edges, retention, RST_N and a March C- over all 256 bits, with the budgets as its timing.

## Layout

The drawn blocks are the replica column with its trim rows, precharge, stage inverters and SAE driver, the reference replica bitline, the sense amplifier, the column precharge and the write driver. Each is one Magic Tcl script under layout/, and signoff/replica_chain.toml and signoff/sense_amp.toml hold them to DRC, LVS and their own row. The views were drawn by doc/layout_png.py from the GDS of signoff's extraction (`make layout-plots`).

![sense amplifier](layout_sense_amp.png) ![replica column](layout_replica_column.png) ![reference replica bitline](layout_replica_reference.png)
