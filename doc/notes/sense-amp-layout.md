# Sense amplifier layout

The sense amplifier of one column is drawn by layout/sense_amp.tcl with the kit's transistor generator (one finger, no guard ring) and Magic's own painting. The cell is 3.0 um wide, one column pitch, and 14.675 um tall (44.0 um2, the LVS figure of the extracted cell). BL and BLB enter on metal 2 at the top edge. Every device keeps its schematic size. The tail device is split into two mirrored halves of 0.75/0.15, which LVS merges into the schematic's 1.5/0.15.

## Arrangement

Every device gated by SAE sits in one band near the top of the cell, so that the SAE net is a single poly bar with one contact. The pmos row of the band holds the isolation pair M1 and M2, the nmos row below it holds the two tail halves and M9, and the bar runs between the rows on the well edge. M8 stands above the pair on the centre line, because three pmos devices side by side do not fit in 3.0 um with the well enclosure at both cell edges. Its gate stripe comes down between the pair to the bar and continues into M9, so the SAEB inverter has one gate. A metal 1 line over the bar, contacted once on the centre line, is the SAE port and runs the full width, so abutted columns form the SAE bus.

The rows, from the top:

| Row | Devices | Notes |
| --- | --- | --- |
| n-tap | | VVDD rail |
| SAEB pmos | M8 (0.42/0.15) | centre line |
| isolation | M1, M2 (0.42/0.15) | BL and BLB on the inner strips, LEFT and RIGHT on the outer ones |
| SAE bar | | poly bar and the SAE line on metal 1, well edge |
| tail | M7 as two 0.75/0.15 halves, M9 (0.42/0.15) on the centre line | sources down to the p-tap |
| p-tap | | VSS rail |
| latch nmos | M5, M6 (1.5/0.40) | inner drains on TAIL, joined on metal 1 between the pair |
| crossing | | gate links and the two latch node crossings, well edge |
| cross-coupled pmos | M3, M4 (0.84/0.30) | sources down to the tap rail |
| n-tap | | second VVDD rail |
| nor pull-ups | M14, M10 then M15, M11 (0.84/0.15) | SAEB gates joined above the upper row |
| nor gate | | one poly stripe from M15 into M16 (M11 into M12) across the well edge |
| nor pull-downs | M16, M12 then M17, M13 (0.42/0.15) | SAEB gates joined below the lower row |
| p-tap | | second VSS rail |

Each device of a pair is the mirror image of its partner about the centre line. The latch nodes LEFT and RIGHT run as metal 2 trunks along the cell edges, directly over the outer strips of the isolation pair and the latch devices, from the isolation pair down to the contact of the nor's latch node gates. Each trunk is 10.2 um long. The tail drains reach the latch nmos on metal 2 across the p-tap. The gates of M5 and M3 (and of M6 and M4) are tied by a metal 1 link across the well edge, and each latch node reaches the far link on a metal 2 line of the same length with one via. The two crossings lie 0.4 um apart, and that offset is the only place where the latch wiring is not a mirror image. SAEB leaves the inverter down the centre line on metal 2 and drops to metal 1 where the crossings pass over it. The VVDD rails are joined by a metal 3 strap left of the centre line and the VSS rails by one right of it.

| Port | Layer | Where |
| --- | --- | --- |
| BL, BLB | metal 2 | top edge, 0.735 um either side of the centre line |
| SAE | metal 1 | full-width line between the isolation pair and the tail |
| SO, SOB | metal 2 | vertical tracks beside the centre line, between the nor rows |
| VVDD | metal 1 | n-tap rails, full width |
| VSS | metal 1 | p-tap rails, full width |

## Results

`signoff run signoff/sense_amp.toml` (folder build/work/sense_amp2/run) finds no DRC violation in either rule deck and an LVS match of 17 devices and 7 ports. The extracted cell carries 19.5 fF of wiring capacitance, of which 1.37 fF is on SAE. The first drawn arrangement, with the isolation pair at the top, the tail below the latch and the inverter among the nor rows, carried 4.30 fF on SAE (extracted) and 16 um trunks. LEFT and RIGHT now carry 3.79 fF and 3.80 fF of wiring each (extracted).

The offset figures come from 40 mismatch samples of the offset staircase on the extracted cell in the same run. The row limit is a sigma of 10 mV.

| Corner | Sigma (mV) | Mean (mV) |
| --- | --- | --- |
| tt | 8.62 | 1.9 |
| ss_cold | 8.16 | 10.3 |
| ff_hot | 8.67 | 1.4 |

The staircase steps every 4 ns, holds SAE high for 1.4 ns and reads SO 1.3 ns after SAE rises, so a slow cold latch near its threshold has resolved. A decision that flips back within 3 mV of the first 1 is averaged by the count of ones.

## Systematic offset

The mean offset is the systematic part, and it is larger than in the first arrangement (0.1, 5.8 and 0.6 mV at tt, ss_cold and ff_hot, extracted). The extracted netlist shows where the two halves differ. LEFT sees 0.04 fF more to TAIL than RIGHT, and RIGHT sees 0.04 fF more to VSS. Because M8's source and drain lie on opposite sides of the centre line, BLB sees 0.087 fF to SAEB against 0.049 fF on BL. SAEB falls while the isolation pair is still turning off, so this kick on BLB is a likely cause of the larger mean at ss_cold. The latch nodes are only a few femtofarads, and an earlier extraction showed about 45 mV of offset per femtofarad of imbalance between them. The bitlines swing fully before SAE, so this offset does not affect a read.
