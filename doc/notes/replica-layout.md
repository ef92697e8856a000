# Replica column and reference layout

The drawn core of the MDRBD timing chain is two Magic blocks, replica_column and replica_reference, built by `make layouts` from the scripts under layout/. Both are placed from the same five leaf layouts (replica_row, replica_trim_switch, replica_precharge, replica_inverter and sae_driver), each drawn with the kit's MOSFET generator and flattened into its leaf, so a leaf .mag holds no generator subcells. The three periphery dummies on the replica bitlines are drawn too: precharge and write_driver by the scripts of the same name, sense_amp by its own script. The wire estimates of the level above stay in spice/replica_chain.spice and spice/replica_single.spice and cover only the runs from each replica bitline to its dummies.

## Cells

| Cell | Size (um) | Contents |
| --- | --- | --- |
| replica_row | 3.0 x 2.38 pitch | access, pull-down and gated-off pull-up devices of the 6T cell, substrate tap, n-well tap |
| replica_trim_switch | 3.0 x 2.38 pitch | the replica row with a 0.42 um nmos switch between each bitline contact and its access device, switches and pull-downs on the row's trim bit |
| replica_inverter | 5.1 x 2.38 | stage inverter, nmos 0.42 um, pmos 4.8 um as six 0.8 um fingers |
| replica_precharge | 2.18 x 2.38 | precharge pmos as two 0.42 um fingers, no VSS rail |
| sae_driver | 6.72 x 4.86 | two inverters on VVDD in a well of their own, see below |
| precharge | 3.0 x 3.1 | two 0.84 um precharge pmos sharing VVDD, 0.42 um equaliser on its own diffusion, n-well tap |
| write_driver | 3.0 x 7.05 | DIN inverter, the two 1.0 um pull-down stacks in one diffusion, cross-coupled 0.42 um pmos pair |
| replica_column | 14.68 x 43.4 | 4 stage rows, 12 trim rows, 4 inverters, 4 precharges, SAE driver |
| replica_reference | 14.68 x 43.4 | 16 rows, 1 inverter, 1 precharge, SAE driver |

The replica row reaches 3.0 um along the wordline, the floorplan's figure, and 2.38 um along the bitline against the floorplan's 2.0 um. The height is set by the 0.84 um pull-downs, the n-well spacing of 0.34 um to n-diffusion plus the generator's 0.31 um well overlap below the pull-ups, and the 0.19 um and 0.235 um spacings of the gate contacts to n- and p-diffusion. The array's wire estimates should therefore use 2.38 um a row. Rows are mirrored on every other row, so the VSS rail and substrate tap are shared at even row edges and the VDD rail and n-well at odd row edges.

The stage inverter sits in the strip beside its stage row. Its pmos diffusion ends 0.235 um below the row edge, and the six 0.8 um fingers reach down to 1.345 um, with the input poly that joins the seven gates a 0.15 um line just below them and the n-well edge at 1.165 um. The six fingers have three shared drains, which the output bar on metal1 joins.

The SAE driver keeps the schematic's sizes as fingers, which LVS merges.

| Device | Schematic (um) | Drawn |
| --- | --- | --- |
| M1, first pmos | 1.5/0.15 | three fingers of 0.5 um |
| M2, first nmos | 2.25/0.15 | three fingers of 0.75 um |
| M3, output pmos | 18.0/0.15 | eight fingers of 2.25 um, four shared drains |
| M4, output nmos | 4.0/0.15 | eight fingers of 0.5 um on the same gates |

IN enters on metal1 at the left end of the first inverter's gate, 0.28 um from the cell's left edge and 1.31 um above its VSS rail, as before, so WL5 still runs straight up from the fourth inverter. SAE leaves on a metal1 bar across the four output drains. The n-well is on VVDD and lies 3.2 um from the VDD well of row 15.

The write driver is one column pitch wide. From the bottom it holds a VVDD rail with its n-well tap, the DIN inverter (pmos 0.84 um under nmos 0.42 um), the VSS rail and substrate tap, the pull-down stacks as one four-finger diffusion (BL, WE, DINB, VSS, DIN, WE, BLB), the WE gate line, and the cross-coupled pair under a second VVDD rail, which a metal2 strap at the right edge joins to the first. DIN runs from the inverter into its stack on one poly line, and DINB reaches the other stack gate by a contact below the VSS rail. BL and BLB are metal1 pads on the stack ends and WE and DIN are metal1 pads on their gate contacts.

## Floorplan

The rows occupy x = 0 to 3.0 um, row 0 at the bottom. BL and BLB run on metal2 at x = 0.28 um and 2.72 um, and each row's bitline stops 0.07 um short of its edges, so a stage cut is simply a missing join. Each stage has its three trim rows first and its stage row last, and all four rows take the stage wordline. Each stage's inverter sits beside its stage row in a strip from x = 3.3 um. Each stage's precharge sits left of its stage row, turned to face it, with its cell edge at x = -0.25 um and its drain at x = -0.97 um.

Every stage wordline runs on one metal2 track at x = 3.9 um over the strip and reaches each row of its stage on metal1. Beside the inverter this metal1 runs 0.16 um higher than the row's wordline, so it passes above the inverter's input poly rather than over it. The inverter output leaves its metal1 bar on metal2 at x = 5.02 um and steps over onto the track in the next stage's first trim row. The fourth inverter's output runs straight up at x = 5.02 um into the SAE driver, which sits 0.5 um above row 15 with its own VVDD rail and n-well. No other track runs beside a stage wordline.

Each stage bitline joins BL and BLB on a 0.3 um metal3 strap across its stage row, 0.45 um from the row's VSS edge, which runs from the precharge drain on the left to the inverter input at x = 3.9 um. Each trim row's trim bit leaves the row on metal1 along its edge and runs right, under the wordline track, to TRIM1 on metal2 at x = 10.4 um or TRIM0 on metal3 at x = 11.0 um. RPRE_N runs on metal2 at x = -1.65 um, left of the precharges, and the VSS and VDD straps at x = 11.6 and 12.0 um. The VDD rails and n-well bands of the odd row edges reach left over the precharges.

The reference uses the same rows, pitch and strip. BL of all 16 rows is joined into RBL, BLB is tied to the VSS rail at every even row edge, and the wordlines of rows 1 to 15 are tied to VSS at the rows' edge. Its inverter, precharge, bitline strap and SAE driver are placed exactly as for the column's fourth stage, beside and above row 15, so the trip node is as short as WL5.

## Checks

The configuration signoff/replica_chain.toml lists the five leaves with their layouts as well as the two blocks and the three drawn periphery cells, so each cell is checked for DRC and LVS on its own, and every cell that the replica_chain bench uses is simulated from its extracted netlist. The run of `signoff run signoff/replica_chain.toml -j 2 --out build/work/replica4/run` gave:

| Check | Result |
| --- | --- |
| drc | 10 of 10 layouts clean (kit KLayout deck and Magic's full rules) |
| lvs | 10 of 10 match |
| pex | 10 of 10 extracted |
| spec, wl_to_sae | met at every corner on the extracted netlist, see below |

The verdict was SIGNOFF PASS.

## Extracted wiring capacitance

Wiring capacitance is the sum of the capacitors that Magic extracts on the net. The column of switched trim rows is the sum of the capacitors on each net of the replica_column and replica_reference subcircuits that `signoff run signoff/replica_chain.toml` and `signoff sim signoff/sram.toml replica_caps --corner ss_cold` extracted on 2026-12-24 from the present layout. The column of NAND trim gates is from build/work/replica4/extracted, written by `signoff extract` from the layouts of the final run. The earlier columns are from build/work/replica2/run (the second floorplan, with the former SAE driver) and build/work/replica3/extracted (the 3.0 um stage pmos as six 0.5 um fingers, trim bits on metal3).

| Net | Second floorplan (fF) | 3.0 um pmos (fF) | NAND trim gates (fF) | Switched trim rows (fF) |
| --- | --- | --- | --- | --- |
| RWL | 3.69 | 3.66 | 3.54 | 4.68 |
| WL2 | 5.23 | 5.00 | 4.93 | 6.13 |
| WL3 | 5.23 | 5.00 | 4.93 | 6.13 |
| WL4 | 5.20 | 4.98 | 4.91 | 6.13 |
| WL5 | 1.99 | 2.08 | 2.15 | 2.12 |
| RBL1 | 6.37 | 5.75 | 5.50 | 5.31 |
| RBL2 | 6.45 | 5.85 | 5.59 | 5.41 |
| RBL3 | 6.45 | 5.85 | 5.59 | 5.41 |
| RBL4 | 6.24 | 5.71 | 5.46 | 5.32 |
| Reference RBL | 10.25 | 9.75 | 9.51 | 9.61 |
| Reference TRIP | 1.87 | 2.00 | 2.07 | 2.11 |
| SAE | 1.05 | 2.46 | 2.46 | 2.46 |

About 3.0 fF of each stage wordline lies inside the leaves: 0.90 fF in the replica row, 0.39 fF in each trim gate and 0.91 fF on the inverter's output. The transmission gates that replaced the NAND gates (see Trim wordlines through transmission gates) carry 0.48 fF each, which takes WL2 to WL4 to 5.18 fF and RWL to 3.77 fF in an extraction of 2026-12-24, with every replica bitline unchanged. About 4.7 fF of each stage bitline does too: 0.90 fF of bitline in each of the four rows, 0.96 fF on the inverter's input (the poly that joins the six gates) and 0.17 fF on the precharge drain. The column adds about 2.0 fF to a stage wordline and 0.9 fF to a stage bitline. The periphery dummies add 0.57 fF (precharge), 0.76 fF (write driver) and 0.50 fF (sense amplifier) of wiring to each stage bitline through their BL pins. The SAE driver carries 0.68 fF on IN, 2.51 fF on its internal node and 2.44 fF on SAE, almost all of it on the local interconnect and the metal1 bar of the output drains.

With the switched trim rows every stage wordline carries the access gates of all four rows of its stage and the metal1 to each, 6.13 fF of wiring against 5.18 fF with the transmission gates, and RWL 4.68 fF against 3.77 fF. Each stage bitline carries about 0.2 fF less than with the transmission gates.

A stage bitline still couples 0.45 fF to its own wordline and 0.19 fF to the next, which the falling bitline meets as a rising edge on the other plate, and 0.34 fF to RPRE_N, mostly where the metal3 step to the precharge drain crosses the precharge's gate. A stage wordline couples 0.45 fF to the trim bits, about 0.17 fF of it inside the three trim gates and the rest where the metal4 trim runs cross the wordline track.

## WL to SAE

Every figure below is the replica_chain bench at the default code, with every cell of the bench simulated from its extracted netlist.

| Corner | 3.0 um pmos (ns) | 4.0 um pmos as eight fingers (ns) | Five fingers, NAND trim gates (ns) | Switched trim rows, 4.8 um pmos (ns) |
| --- | --- | --- | --- | --- |
| tt | 0.726 | 0.714 | 0.693 | 0.706 |
| ss_cold | 1.440 | 1.415 | 1.365 | 1.394 |
| ff_hot | 0.524 | 0.515 | 0.506 | 0.514 |

The first column is build/work/replica3/run, with the 3.0 um stage pmos. The second is build/work/replica4/run1, the 4.0 um pmos drawn as eight 0.5 um fingers in a cell 5.98 um wide. The third is build/work/replica4/run, the final layout, with five 0.8 um fingers and the trim bits on metal4. The three runs simulate the same netlists of every other cell, including the sense amplifier whose SAE input carries 1.37 fF of wiring. The row of 1.4 ns was met at ss_cold by 35 ps. The last column is `signoff run signoff/replica_chain.toml` of 2026-12-24 on the present layout, which gave SIGNOFF PASS with 6.4 ps of margin at ss_cold (Trim rows on the stage wordline, section Drawn and extracted).

At ss_cold in build/work/replica4/run the four stages take 397, 271, 270 and 259 ps and the SAE driver with its load 168 ps, against 409, 291, 290, 275 and 174 ps in build/work/replica3/run. A sensitivity run on a copy of the deck of build/work/replica3/run1 gave, at ss_cold, 39 ps for 1 fF more on every stage bitline, 35 ps for 1 fF more on every stage wordline and WL5, and 5.6 ps for 10 fF more on SAE, so the chain is set by the stage bitlines and wordlines and hardly by the SAE load. What is left in the leaves is mostly the rows' own bitline and wordline, which replicate the array's and are not cut. The stage bitline's coupling to RPRE_N and the SAE driver's IN and internal node are the next candidates.

## Failures met while drawing

Generator subcells in the shared build/layout folder were deleted by another block's build, so a block read its leaves with missing devices. Every device is now flattened into its leaf as it is placed.

Magic found a kit SRAM macro cell named replica_column on its search path when the script loaded the new cell, and painted over it. Each script now creates its cell before loading it.

The stage inverter's substrate tap and supply contacts, mirrored against a trim gate at a shared row edge, were closer than the diffusion and local interconnect spacings. In the first floorplan the stage cells were moved to an x range of their own. In the present floorplan the inverter sits in the strip, so its edges were drawn to match the trim gate's as described under Cells.

The stage wordlines ran beside each other and beside the trim tracks in a channel of four metal2 tracks, and each carried about 10 fF of wire, which took the chain to 1.96 ns at ss_cold. The wordline now runs alone over the strip and the trim bits on metal3 from the right.

Where an inverter VDD stub faced a trim gate stub, the two cells' contacts to the rail overlapped into a contact 0.21 um long. The facing stubs now repeat the trim gate's contact exactly.

The n-well tap of the inverter, 0.22 um along from the trim gate's tap across the row edge, left an n+ implant sliver under the minimum width. The tap was moved 0.385 um clear of it.

The first metal2 trim track beside the rows sat 0.37 um from BLB and added 0.75 fF to each stage bitline. The trim tracks were moved to the far side of the strip.

The former SAE driver (0.75 um first nmos, 6.0 um output pmos) took 386 ps from WL5 to the far sense amplifier at ss_cold once the 16 drawn sense amplifiers loaded SAE, which held the chain at 1.64 ns. The driver is now drawn at the schematic's new sizes, which takes that step to about 0.2 ns.

Drawing the write driver put 0.76 fF of wiring on each stage bitline, which the schematic dummy did not carry, and took the chain from 1.44 ns to 1.49 ns at ss_cold. The stage bitline strap ran 9.3 um across the strip to the precharge and coupled 0.48 fF to TRIM0 and 0.29 fF to TRIM1 on the way. The precharge was moved to the left of its stage row, which shortened the strap to 5.2 um and cut each stage bitline by 0.6 fF, and the strap was narrowed to 0.3 um between its vias.

The metal1 from the stage wordline track to the stage row crossed the top of the inverter's input poly, on the node that falls as that wordline rises. It now runs 0.16 um higher, clear of the poly and 0.155 um below the inverter's output bar.

In the first cut of the write driver the contact of the cross-coupled gate sat 0.19 um from the pmos diffusion, where p-diffusion needs 0.235 um, and the n-well taps sat 0.15 um and 0.04 um inside the cell edge, where the well must overlap them by 0.18 um. The contact was moved up and right, and both taps were moved to the left edge, 0.18 um in.

The stage pmos of 4.0 um drawn as eight 0.5 um fingers widened the inverter to 5.98 um and added 0.24 fF to each stage bitline, 0.25 fF of wiring and a fourth drain to each stage wordline, which took the chain to 1.415 ns at ss_cold. The pmos is now five fingers of 0.8 um that reach down towards the nmos, the input poly is a 0.15 um line below them, and the cell keeps its width of 5.1 um. This cut the inverter's input from 1.42 fF to 0.96 fF and its output wiring from 1.09 fF to 0.91 fF, at the cost of the drain at the end of the diffusion.

Six fingers of 0.66 um and 0.67 um, which also give 4.0 um in the cell's height, put a 0.01 um step into the diffusion of a shared drain. Magic's poly.4 rule flags the step next to a gate and its poly.7 rule anywhere within 0.25 um of one, so every finger now has the same width.

The metal3 trim runs crossed the wordline track right over its vias to the trim gates, which coupled each stage wordline 0.60 fF to the static trim bits. The runs are now on metal4, which cuts that to 0.45 fF. The metal3 landing pads of the new via stacks were under the minimum area of 0.24 um2 and are lengthened to 0.58 um along the track.
