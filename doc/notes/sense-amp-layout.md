# Sense amplifier layout

The sense amplifier of one column is drawn by layout/sense_amp.tcl with the kit's transistor generator (one finger, no guard ring) and Magic's own painting. The cell is 3.0 um wide, one column pitch, and 16.6 um tall (49.8 um2). Its left edge is at x = 0 and its top edge at y = 0.1 um, where BL and BLB enter. Every device keeps its schematic size. The tail device is split into two mirrored halves of 0.75/0.15, which LVS merges into the schematic's 1.5/0.15.

## Arrangement

The devices are stacked in rows, and each device of a pair is the mirror image of its partner about the centre line. From the top:

| Row | Devices | Notes |
| --- | --- | --- |
| isolation | M1, M2 (0.42/0.15) | gate pads joined by the full-width SAE line on metal 1 |
| n-tap | | VVDD rail; the cross-coupled PMOS sources rise to it |
| cross-coupled PMOS | M3, M4 (0.84/0.30) | |
| crossing | | gate links and the two latch node crossings |
| latch NMOS | M5, M6 (1.5/0.40) | inner drains on TAIL |
| tail | M7 as two 0.75/0.15 halves | one poly bar joins both gates, contacted on the centre line |
| p-tap | | VSS rail |
| NOR pull-downs | M16, M12 then M17, M13 | |
| SAE inverter | M9 over M8, on the centre line | gates joined across the well edge |
| NOR pull-ups | M14, M10 then M15, M11 | |
| n-tap | | second VVDD rail, tied to the first by two metal 3 straps |

The latch nodes LEFT and RIGHT run as metal 2 trunks along the cell edges, directly over the outer drain of every left or right device. The gates of M3 and M5 (and of M4 and M6) are tied by a metal 1 link through the well gap, and each latch node reaches the far link on a metal 2 line of the same length with one via. The two crossings lie 0.4 um apart, and that offset is the only place where the latch wiring is not a mirror image. BL and BLB come down on metal 2 at 0.73 um either side of the centre line. SAE runs down the centre line on metal 2 and drops to metal 1 where the crossings pass over it.

| Port | Layer | Where |
| --- | --- | --- |
| BL, BLB | metal 2 | top edge |
| SAE | metal 1 | full-width line below the isolation pair |
| SO, SOB | metal 2 | vertical tracks beside the centre line |
| VVDD | metal 1 | n-tap rails, full width |
| VSS | metal 1 | p-tap rail, full width |

## Results

`signoff run signoff/sense_amp.toml` (folder build/work/sense_amp/run) finds no DRC violation in either rule deck and an LVS match of 17 devices and 7 ports. The extracted cell carries 23.5 fF of wiring capacitance. The offset figures below come from 40 mismatch samples of the offset staircase. The schematic figure at tt comes from `signoff sim signoff/sense_amp.toml offset --corner tt --schematic` (folder build/work/sense_amp/sch_tt40).

| Corner | Extracted sigma (mV) | Extracted mean (mV) | Schematic sigma (mV) |
| --- | --- | --- | --- |
| tt | 9.15 | 6.8 | 8.18 |
| ss_cold | no value in any sample | | no value without mismatch |
| ff_hot | no value in 29 of 40 samples | | 0.5 mV offset without mismatch |

The row holds at tt and is unmet at ss_cold and ff_hot. The staircase reads SO 0.5 ns after SAE rises. At ss_cold with a 60 mV input and no mismatch, SOB crosses mid-rail 0.47 ns after SAE on the schematic and 0.58 ns after SAE on the extracted cell, so neither gives a decision in time. At ff_hot the decision flips back once at the threshold step in 29 samples because the latch has not finished resolving. The deck needs a later read point and a longer SAE pulse before these corners can be judged. The extracted cell is 0.11 ns slower than the schematic at ss_cold because of the wiring on the 16 um latch node trunks.

## Systematic offset from the supply wiring

The first extraction read 11.5 mV of offset at tt without mismatch, against 0.5 mV on the schematic. The latch nodes are only a few femtofarads, and dropping one coupling pair at a time showed about 45 mV of offset per femtofarad of imbalance. The VSS and VVDD tracks of the right-hand NOR ran 1 um further than their left-hand mirrors, and the SAE inverter's two supply jogs ended beside the RIGHT trunk. RIGHT therefore saw 0.16 fF more to VVDD and 0.09 fF more to VSS than LEFT.

The tracks were given mirrored extents, and stubs that mirror the ends of the supply jogs were added beside the LEFT trunk. The offset without mismatch fell to 7.5 mV, which matches the 6.8 mV mean of the mismatch run. Most of what is left comes from the 0.4 um between the two crossings, which puts RIGHT 0.036 fF closer to VVDD and LEFT 0.015 fF closer to TAIL. Because the bitlines swing fully before SAE, this offset does not affect a read.
