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

The replica column has 16 rows. It is cut into four stages of four rows, and in each stage BL and BLB of the rows are joined into one replica bitline. Every row of a stage takes the stage wordline (RWL for stage 1, the previous stage's inverter for the others). Row 0 of a stage is replica_row, the bitcell with both pull-down gates at VDD and both pull-ups off. Rows 1 to 3 are trim rows (replica_trim_switch), the same cell with an nmos switch between each bitline and its access device and the switches and pull-downs on TRIM0 (row 1) or TRIM1 (rows 2 and 3). An idle trim row's switches are off, so its floating inner nodes never reach the bitline, and an enabled row reads whenever the stage wordline is high. The stage wordline therefore carries eight access gates at every code.

Each stage bitline carries, besides its eight access drains, a replica_precharge PMOS (0.84/0.15, gate RPRE_N, on VDD), the trip inverter, and a periphery dummy of one side of a precharge, a write driver and a sense amplifier (all off, supplied from VDD so that nothing leaks to the collapsed VVDD in sleep). No capacitor is added. The stage inverter (4.8/0.15 PMOS, 0.42/0.15 NMOS) has its DC trip near 0.75 V at ss_cold and drives the next stage wordline with its drawn wire. The fourth inverter drives sae_driver, two inverters on VVDD skewed for the rising edge (first NMOS 2.25 um, output PMOS 18 um), for the 16 sense amplifiers, 10 fF of SAE wire and 10 fF of control and output latches. The replica column and the reference are drawn (replica-layout.md), and the level above them, spice/replica_chain.spice and spice/replica_single.spice, holds the dummies and the runs to them.

| Cell | Ports, in order | Expects |
| --- | --- | --- |
| replica_row | BL BLB WL VDD VSS | WL at VSS for a dummy row |
| replica_trim_switch | BL BLB WL TRIM VDD VSS | TRIM static at VDD level; the row reads when WL and TRIM are both high |
| replica_inverter | RBL WL VDD VSS | input a replica bitline, output the next stage wordline |
| replica_precharge | RBL RPRE_N VDD | RPRE_N low at rest and through sleep |
| sae_driver | IN SAE VVDD VSS | IN from the fourth stage inverter |
| replica_chain (SPICE) | RWL RPRE_N TRIM0 TRIM1 SAE VDD VVDD VSS | RWL from a driver like a wordline driver; TRIM static |
| replica_single (SPICE) | RWL RPRE_N SAE VDD VVDD VSS | mismatch bench only |

The reference single replica bitline has one active replica cell (the row's second access device is on a grounded line), 15 dummy rows with WL at VSS, two one-sided periphery dummies with their far sides on VDD, and the same trip inverter and SAE driver.

Note that the periphery dummy is made of whole cells, so a stage carries one bitline side of the periphery and the reference two, where the plan gives half and one. The 2:1 ratio between the reference and a stage, which is what the sigma comparison needs, is kept exactly, and each replica bitline is about 20% heavier than the scaled real bitline.

## Capacitance, timing and mismatch

Cr and Co are separated from the total capacitance of a stage bitline (Cs = Cr/2 + Co) and of the reference (Cref = Cr + Co), so Cr = 2 (Cref - Cs) and Co = 2 Cs - Cref, from a small-signal AC run on both lines at the precharge level and at half the supply with every wordline low (the design bench `replica_caps`). The first chain carried a MIM unit on each replica bitline for this term and was slow; readpath-retune.md gives the cause and the fix, and studies.md the present split, the WL-to-SAE delay and the mismatch runs before and after extraction.

The sense amplifier's offset, from a staircase of 1 mV steps with SAE pulsed in each step, had a sigma of 8.2 mV over 40 samples at tt on the schematic (`signoff sim CONFIG offset --samples 40 --corner tt`, 2026-12-23), inside the specification's 10 mV stretch row. The drawn cell's figures at three corners are in sense-amp-layout.md, and the write check of the present column in studies.md.
