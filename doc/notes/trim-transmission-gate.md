# Trim wordlines through transmission gates

Each trim row of the replica column has its own wordline (twlS_K), which replica_trim_gate joins to its stage wordline while the row's trim bit is set. The gate is a transmission gate from WL to TWL, with the nmos gate on TRIM and the pmos gate on TRIM_N from a small local inverter, and an nmos on TRIM_N holds an idle TWL at 0. No gate input of the trim gate lands on a replica bitline or on the replica wordline driver's input, so every stage bitline carries what it carried before, and in sleep every trim wordline follows its clamped or low stage wordline. The cell keeps its symbol, its pins (WL, TRIM, TWL, VDD, VSS), its 4.06 x 2.38 um footprint and its pin places, so spice/replica_column.spice and layout/replica_column.tcl are unchanged.

## Devices

| Device | Size (um) | Reason |
| --- | --- | --- |
| M1, pass nmos, gate TRIM | 1.0/0.15 as two 0.5 um fingers | WL on the shared drain, so an idle gate puts one small drain on WL |
| M2, pass pmos, gate TRIM_N | 1.0/0.15 as two 0.5 um fingers | the same, and it carries TWL above the nmos's reach |
| M3, idle hold | 0.5/0.15 | only holds TWL against coupling through the off gate |
| M4, M5, trim bit inverter | 0.42/0.15 pmos, 0.5/0.15 nmos | static input, so near minimum, the nmos at the strip's width |

The layout has one nmos diffusion strip (TWL, gate, WL, gate, TWL, hold, VSS, inverter, TRIM_N) and the two pass pmos fingers above it on the same columns, with the inverter's pmos on a diffusion of its own. The WL and TWL contacts are joined from the nmos to the pmos by vertical local interconnect, and the two TWL columns by the metal1 output bar, which the column's wordline leaves on the left as before. TRIM reaches the pass nmos gates on a poly bar with its contact under the input pad, and the inverter's gate on metal1 below the pads. The pass pmos gates and the hold gate share one poly bar, contacted beside the inverter output. The cell keeps the old cell's VSS stub, VDD stub, substrate tap and n-well tap where the stage inverter repeats them across the row edges, and its local interconnect stays 0.17 um from the inverter's stubs. Each gate now puts 0.48 fF of wiring on its stage wordline against 0.39 fF before, most of it 0.31 fF to TWL, which an enabled row drives with WL.

## Results

Every figure below is from `signoff sim signoff/sram.toml replica_chain` on 2026-12-24. The before figures are from commit cc9b37f, run as separate transients with `--at trim=0,1,2,3` (the extracted ff_hot run in a clean copy of that commit under build/before). The after figures are from one transient that runs the four codes in turn (benches/replica_chain.sp, 5 ps step, as before), on the tree of commit d8086bf.

| Netlist, corner | Before, 00 / 01 / 10 / 11 (ns) | After, 00 / 01 / 10 / 11 (ns) | Code 00 change | 00 to 11 |
| --- | --- | --- | --- | --- |
| Schematic, ss_cold | 0.936 / 0.921 / 0.916 / 0.915 | 0.958 / 0.890 / 0.894 / 0.921 | +2.3% | -3.8%, not monotonic |
| Schematic, ff_hot | 0.356 / 0.349 / 0.345 / 0.344 | 0.357 / 0.308 / 0.291 / 0.287 | +0.2% | -19.6% |
| Extracted, ss_cold | 1.358 / 1.354 / 1.353 / 1.356 | 1.386 / 1.256 / 1.245 / 1.273 | +2.0% | -8.1%, not monotonic |
| Extracted, ff_hot | 0.505 / 0.492 / 0.484 / 0.479 | 0.508 / 0.418 / 0.388 / 0.376 | +0.6% | -26.0% |

The smallest signed step between adjacent codes (trim_step_min_ps) is -27.5 ps on the schematic and -28.2 ps extracted at ss_cold, both from 10 to 11, and +4.8 ps and +11.6 ps at ff_hot. The trim row's wordline rises 50 ps (schematic) and 72 ps (extracted) after its stage wordline at ss_cold, and 9.9 ps and 12.0 ps at ff_hot (twl_lag_ps, stage 2, code 11). The reset of the chain, from RPRE_N falling to SAE falling, takes at most 3.62 ns over the four codes on the extracted chain at ss_cold, against 4.34 ns at code 11 before.

The whole `signoff run -j 2 signoff/replica_chain.toml` of the same tree gave SIGNOFF PASS, with DRC and LVS clean on all ten cells, the planted stage cut caught by LVS, and WL to SAE at code 00 of 0.701 ns at tt, 1.392 ns at ss_cold and 0.509 ns at ff_hot against the 1.4 ns row, so 8 ps of margin remain at ss_cold (1.365 ns in the run of the replica layout note). Its other codes gave 0.589, 0.556 and 0.549 ns at tt, 1.262, 1.252 and 1.280 ns at ss_cold, and 0.419, 0.388 and 0.376 ns at ff_hot.

`signoff sim signoff/sram.toml mc --corner ss_cold --samples 0` on the extracted chain still fires, with an SAE delay of 1.378 ns, a bitline differential of 1500.6 mV at SAE and no read errors.

replica_caps at ss_cold gave Co = 7.81 fF and a bitline term of 0.416 extracted, against 7.88 fF and 0.417 before, and 8.27 fF against 8.28 fF on the schematic. The trim gate adds nothing to a replica bitline, as intended.

replica_sleep at ff_hot on the extracted column and code 11, with the replica NAND and driver on VVDD and VVDD held at 0 V for 200 ns and then ramped to VDD in 40 ns, gave a lowest replica bitline of 1.95 V in sleep and during the ramp, a highest replica wordline of 0.33 mV in sleep and 0.73 mV during the ramp, the same for the trim wordlines, no trim wordline more than 3.1 uV above its stage wordline, and 1.18 uA from VDD in both windows, most of it the kit buffers that hold SLEEP, RPRE_N and the trim bits. At ss_cold and tt (`--corner ss_cold,tt`) the highest replica or trim wordline during the ramp was 0.86 mV and 0.81 mV, every replica bitline stayed at VDD, and the VDD current was under 6 nA.

The replica_chain deck keeps `.tran 5p 64n`, whose default maximum step is 5 ps, so its edge figures are the 5 ps reference itself and no other step control was compared. The one 64 ns transient took about 110 s of wall time at ss_cold, against about 3 minutes for the four 20 ns runs of the earlier deck, two at a time.

## Failure: the codes are not monotonic at ss_cold

The aim was a trim wordline within about 10 ps of its stage wordline and WL to SAE falling by a quarter or more from 00 to 11 at ss_cold. At ff_hot the gate does that. At ss_cold it does not, and the steps from 10 to 11 go the wrong way on both the schematic and the extracted chain.

The cause is the transmission gate itself at 1.5 V and -40 C. The pass nmos, with its source rising on TWL and its threshold raised by the body effect, nearly stops conducting above about 0.5 V, and the pass pmos conducts only once WL is well above its threshold, so TWL stalls in mid-rail while WL has already reached 1.2 V. On the schematic at code 01 the stage 2 wordline rose from 0.05 V to 0.94 V in 45 ps, while its trim wordline reached 0.52 V, and in the next 30 ps, while WL went on to 1.37 V, the trim wordline rose only to 0.67 V, which is where the row's access devices turn on. An enabled gate also adds its channel and junction capacitance, about as much again as the row it drives, to the stage wordline, whose 10% to 90% rise grew from 64 ps at code 00 to 93 ps at code 11 in the first row of the study below. The first enabled row still helps, and the later ones cost more in the stage wordline's rise than they add in read current.

A sizing study on copies of the schematic deck at ss_cold (ngspice run directly under build/scratch, outside signoff, whose start-up options move these figures by up to 1% against signoff's own run) found no pass gate that fixes this:

| Trim gate variant | 00 / 01 / 10 / 11 (ns) |
| --- | --- |
| As drawn, nmos and pmos 1.0 um | 0.958 / 0.900 / 0.906 / 0.935 |
| Both 2.0 um | 1.021 / 0.962 / 0.993 / 1.050 |
| Both 0.42 um | 0.930 / 0.901 / 0.903 / 0.918 |
| nmos 1.0 um, pmos 0.5 um | 0.952 / 0.927 / 0.936 / 0.962 |
| nmos 0.5 um, pmos 2.0 um | 0.968 / 0.869 / 0.869 / 0.895 |
| Low-Vt nmos 1.0 um, pmos 1.0 um | 0.950 / 0.878 / 0.877 / 0.901 |
| Low-Vt nmos 1.0 um, low-Vt pmos 1.0/0.35 um | 0.947 / 0.861 / 0.859 / 0.883 |
| nmos gate bootstrapped through an isolating nmos, with and without the pmos | 0.958 / 0.928 / 0.945 / 0.974 and 0.929 / 0.939 / 0.949 / 0.962 |
| Pass nmos 1.0 um with a 1.0 um pmos pull-up from a NAND of WL and TRIM | 1.001 / 0.898 / 0.880 / 0.885 |
| Ideal 10 ohm switch, no capacitance | 0.874 / 0.643 / 0.571 / 0.540 |

Only the ideal switch is monotonic, and it shows what the rows could give if they were on the stage wordline from the start, 38% from 00 to 11. The time from the stage 2 wordline at half the rail to its bitline at half the rail stayed between 86 and 100 ps at every code in every other variant, against 85, 51, 42 and 38 ps with the switch, so a trim row that turns on even some 30 ps after its stage row adds almost nothing to the discharge. The bootstrapped gate reached only 1.46 V and 1.21 V on its boosted node, because the pass device's channel is hardly formed when WL starts to rise. A pass gate from the stage wordline therefore cannot meet the trim rows' aim at ss_cold, and the other way of the earlier note, one stage wordline for all rows with the trim bit on the replica cells' pull-down gates, is the candidate that remains.

Code 00 is also 2.3% slower on the schematic at ss_cold, past the 2% aim, and 2.0% slower extracted (1.386 ns against the 1.4 ns row). The idle gates' drains and overlaps on the stage wordline cost slightly more than the NAND inputs that they replace.

## Failures met in the benches

The first one-transient deck checked the reset 3.8 to 4.8 ns after RPRE_N fell. On the extracted chain at ss_cold and code 11 SAE was still at 0.81 V when the last window checked it, because eight read paths on each stage bitline slow the ripple of the reset through the stages. Each access now has a 16 ns period, and the bench prints the longest reset over the codes (reset_max_ns) beside the reset at code 00.

In ngspice's control language `<` and `>` inside a `let` are taken as redirection, so a line such as `let low = a < b ? a : b` reads from a file or writes one instead of comparing. The earlier replica_sleep deck used both, so its lowest bitline and highest wordline saw only RBL1 and RWL, and a run of it at ff_hot on the extracted column left files named after the `vecmax` expressions and then stopped, because twl4_3 has no name in the extracted netlist. The decks now use `lt`, `gt` and vecmin or vecmax of a vector.

The extracted column names only the first trim row of each stage (twlS_1), because the other two are symmetric and netgen gives them arbitrary names. replica_sleep therefore watches twl1_1 to twl4_1, whose gates are the same as the other rows'.

## Outcome

The transmission gates were replaced by trim rows on the stage wordline with a bitline switch in each row (Trim rows on the stage wordline), which fall monotonically at every corner, drawn and extracted. The sizing study above is the record of the attempts with a pass gate.
