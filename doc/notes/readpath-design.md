# Read path: column periphery and MDRBD timing chain

The read path is the column periphery (precharge, write driver and sense amplifier of each bit) and the four-stage multi-stage dual replica bitline (MDRBD) chain that fires the sense amplifiers, following "Multi-stage dual replica bit-line delay technique for process-variation-robust timing of low voltage SRAM sense amplifier" (Section 3 for the chain, Fig. 1b for the sense amplifier). Every figure below is from the schematic netlists with estimated wire loads.

## Column periphery

The precharge holds BL and BLB at VVDD through two 0.84/0.15 PMOS and a 0.42/0.15 equaliser while PRE_N is low. The write driver pulls the 0 side low through a stack of two 1.0/0.15 NMOS (WE, and DIN or its local inverse) while a cross-coupled 0.42/0.15 PMOS pair holds the other side at VVDD. The pair also acts as a keeper on the high bitline during a read.

The sense amplifier is the voltage latch of Fig. 1b. Its internal nodes follow the bitlines through 0.42/0.15 PMOS isolation devices while SAE is low, so they are precharged by the bitline precharge. When SAE rises the isolation opens and the 1.5/0.15 tail starts the latch (NMOS pair 1.5/0.4, PMOS pair 0.84/0.3). Each output is a NOR of the opposite latch node and the local inverse of SAE, so SO and SOB stay at 0 while SAE is low even when a bitline has discharged far below the rail.

| Cell | Ports, in order | Expects |
| --- | --- | --- |
| sense_amp | BL BLB SAE SO SOB VVDD VSS | SAE low while the bitlines develop; SO rises for BL > BLB, SOB for BLB > BL; each output drives about 5 fF |
| precharge | BL BLB PRE_N VVDD | PRE_N low precharges and equalises |
| write_driver | BL BLB WE DIN VVDD VSS | DIN settled before WE rises; DIN = 1 pulls BLB low (writes Q = 1) |
| io_column (SPICE) | BL BLB PRE_N WE DIN SAE SO SOB VVDD VSS | the three cells above and 2 fF of bitline wire a side |

## Replica chain

The replica column has 16 rows of replica_row, the bitcell with both pull-down gates at VDD and both pull-ups off. It is cut into four stages of four rows, and in each stage BL and BLB of the rows are joined into one replica bitline. Row 0 of a stage takes the stage wordline (RWL for stage 1, the previous stage's inverter for the others). Rows 1 to 3 are trim rows, each with its own wordline from a replica_trim_gate (a NAND2 and an inverter) enabled by TRIM0 (row 1) or TRIM1 (rows 2 and 3). An idle trim row therefore has its access gates at 0, and the stage wordline sees one NAND input per trim row at every code.

Each stage bitline carries, besides its eight access drains, a replica_precharge PMOS (0.84/0.15, gate RPRE_N, on VDD), the trip inverter, a periphery dummy of one side of a precharge, a write driver and a sense amplifier (all off, supplied from VDD so that nothing leaks to the collapsed VVDD in sleep), one kit capacitor unit (sky130_fd_pr__cap_mim_m3_1, 3 x 3.5 um) and 4.6 fF of wire and strap. The stage inverter (1.5/0.15 PMOS, 0.42/0.15 NMOS) is skewed high so that the slow cold PMOS starts to drive the next wordline early. The fourth inverter drives sae_driver, two inverters (1.5/0.75 and 6.0/3.0) on VVDD for the 16 sense amplifiers, 10 fF of SAE wire and 10 fF of control and output latches.

| Cell | Ports, in order | Expects |
| --- | --- | --- |
| replica_row | BL BLB WL VDD VSS | WL at VSS for a dummy row |
| replica_trim_gate | WL TRIM TWL VDD VSS | TRIM static at VDD level; TWL follows WL when TRIM = 1, else 0 |
| replica_inverter | RBL WL VDD VSS | input a replica bitline, output the next stage wordline |
| replica_precharge | RBL RPRE_N VDD | RPRE_N low at rest and through sleep |
| sae_driver | IN SAE VVDD VSS | IN from the fourth stage inverter |
| replica_chain (SPICE) | RWL RPRE_N TRIM0 TRIM1 SAE VDD VVDD VSS | RWL from a driver like a wordline driver; TRIM static |
| replica_single (SPICE) | RWL RPRE_N SAE VDD VVDD VSS | mismatch bench only |

The reference single replica bitline has one active replica cell (the row's second access device is on a grounded line), 15 dummy rows with WL at VSS, both sides of one periphery dummy, two capacitor units, 8.8 fF of wire and strap, and the same trip inverter and SAE driver.

Note that the periphery dummy is made of whole cells, so a stage carries one bitline side of the periphery and the reference two, where the plan gives half and one. The 2:1 ratio between the reference and a stage, which is what the sigma comparison needs, is kept exactly, and each replica bitline is about 20% heavier than the scaled real bitline.

## Capacitance and the sigma ratio

Cr and Co were separated from the total capacitance of a stage bitline (Cs = Cr/2 + Co) and of the reference (Cref = Cr + Co), so Cr = 2 (Cref - Cs) and Co = 2 Cs - Cref. The totals come from a small-signal AC run on both lines at the precharge level and at half the supply with every wordline low.

| At ss_cold | At VDD (fF) | At VDD/2 (fF) | Mean (fF) |
| --- | --- | --- | --- |
| Stage bitline Cs | 45.1 | 39.0 | 42.1 |
| Reference Cref | 85.7 | 75.3 | 80.5 |

This gives Cr = 76.8 fF and Co = 3.7 fF, and a bitline term (Cr/2 + Co)/(sqrt(2) (Cr + Co)) of 0.370 against the budget of 0.40. The capacitor units are most of Cr, which is why Co (inverter gate, precharge drain, strap) stays below 5% of it.

## Results

WL to SAE is measured from RWL at 50% to SAE at 50% at the far sense amplifier, with RWL from a sky130_fd_sc_hd__buf_4 loaded as a wordline (32 fF, 150 ps 10 to 90% at tt). The chain resets in every case, and reset_ns is the time from RPRE_N falling to SAE falling.

| Corner | trim 0 (ns) | trim 1 (ns) | trim 2 (ns) | trim 3 (ns) | reset at trim 0 (ns) | lowest replica bitline (V) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.18 | 0.95 | 0.87 | 0.83 | 1.38 | 0.001 |
| ss_cold | 2.44 | 1.92 | 1.74 | 1.64 | 3.55 | 0.001 |
| ff_hot | 0.83 | 0.69 | 0.64 | 0.61 | 0.98 | 0.001 |
| sf_cold | 1.64 | 1.38 | 1.29 | 1.24 | 2.81 | 0.001 |
| fs_hot | 1.86 | 1.47 | 1.32 | 1.25 | 1.75 | 0.002 |

The default code meets the 1.0 to 2.0 ns budget at tt, sf_cold and fs_hot. It misses it at ss_cold (2.44 ns) and at ff_hot (0.83 ns), because the replica cell current and the cold PMOS delay spread by about 2.9 times between those two corners, more than the budget's factor of 2. With the planned 1.5 ns CLK to WL and 1.3 ns SAE to Q, read access at ss_cold comes to about 5.2 ns, inside the 8 ns limit but past the 5 ns stretch row and the 4.5 ns budget.

In sleep (VVDD at 0 V, RPRE_N low, trim code 11, 400 ns) every replica bitline stays at VDD and every replica wordline below 0.1 uV at ss_cold and ff_hot, and the chain with its bench buffers draws 0.82 uA from VDD at ff_hot.

The mismatch bench runs the chain at the default code, the reference and one column reading a stored 1 (BLB falls, the other 15 rows store 0 and leak into BL), with the wordline and both replica wordlines from their own buf_4 loaded as a wordline. Over 40 samples at ss_cold:

| Figure | Value |
| --- | --- |
| sae_ns, mean and sigma | 2.45 ns, 76.7 ps |
| sae_single_ns, sigma | 173.9 ps |
| Sigma ratio | 0.441 (budget 0.45, limit 0.7) |
| Smallest bl_diff_mv | 1507 mV (limit 100 mV) |

The reference fired and the column read 1 in every sample. The bitline has fully discharged by the time SAE fires, because four stages each wait for their own bitline to reach the trip point. The stage inverters' share of the chain's variance was not simulated on its own. Taking the bitline term as the share that the cells alone would give, it is 1 - (0.370 x 173.9 / 76.7)^2, about 30%, at the edge of the 30% budget and within the spread of a 40-sample sigma.

The sense amplifier's offset, from a staircase of 1 mV steps with SAE pulsed in each step, has a sigma of 8.2 mV over 40 samples at tt (from -15.5 mV to 20.5 mV), inside the specification's 10 mV stretch row.

A write check of one column at fs_hot (1 ns wordline pulse, WE with it, cell in row 0) flipped the cell 353 ps after WL at 50% when writing 1 and 293 ps when writing 0, inside half of the pulse.

## Runs

The figures above come from these runs on 2026-12-23, each with a private configuration that listed the same
leaf cells and decks as signoff/sram.toml: `signoff sim CONFIG replica_chain --corner C --at trim=0,1,2,3` at each
of the five corners, `signoff sim CONFIG replica_sleep --corner ff_hot` and `--corner ss_cold`,
`signoff sim CONFIG mc --samples 40 --corner ss_cold` and `signoff sim CONFIG offset --samples 40 --corner tt`.
The capacitance split and the write check came from two small decks that are not kept in the project, so those
two figures are not reproduced by any committed bench.
