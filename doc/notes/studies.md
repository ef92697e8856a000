# Runs outside CI

These runs were made on 2026-12-23 and 2026-12-24 with the make targets `mc-300`, `share` and `crossings`, the design benches of signoff/sram.toml, and benches/studies.toml, which adds the range crossings as corners. Unless a line says otherwise, the replica column, the reference, the sense amplifiers, the column precharges and the write drivers are their extracted layouts, and every other cell is its schematic with estimated wire loads. signoff prints such rows as "on the schematic", because not every cell of the bench is drawn.

## Mismatch, before and after extraction

| Run | Netlist | Chain sigma (ps) | Reference sigma (ps) | Ratio | Mean WL to SAE (ns) | Smallest split (mV) | Read errors |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `mc`, 40 samples, build/work/lead/mc40a | schematic, 1.5 um stage pmos, estimated column wires | 31.8 | 69.1 | 0.460 | 1.331 | 1506 | 0 |
| `mc`, 40 samples, build/work/lead/mc40x | drawn core extracted, 4.0 um stage pmos | 36.8 | 89.2 | 0.413 | 1.355 | 1491 | 0 |
| `make mc-300`, 300 samples, build/studies/mc-300 | drawn core extracted | 40.1 | 85.5 | 0.468 | 1.355 | 1488 | 0 |

All at ss_cold. The ratio of 300 samples, 0.468, is inside the plan's 0.6 for that sample count and the 0.7 limit. The reference fired in every sample, and its lowest bitline stayed at or below 1.0 mV (no dummy feeds it). The discharged bitline was at most 15 mV at SAE, so the split is full swing by design, and both columns read right in every sample. The 300 runs took 158 CPU minutes, about 32 s a sample.

## Stage inverters' share

`make share` runs benches/replica_share.sp, which benches/make_replica_share.py types out from benches/mc.sp with mismatch on the replica rows of the chain and of the reference alone, and the same mc deck with every device varying. The drawn column cannot carry a per-device switch, so both runs of the pair use `--schematic` and simulate the same schematic netlist.

| Runs (40 samples at ss_cold) | Chain, rows alone (ps) | Chain, all devices (ps) | Reference, rows alone (ps) | Reference, all devices (ps) | Chain variance outside the rows |
| --- | --- | --- | --- | --- | --- |
| build/work/lead/share and mc40a, 1.5 um stage pmos, estimated column wires | 30.5 | 31.8 | 66.1 | 69.1 | 8% |
| build/studies/share and mc-schematic, 4.0 um stage pmos | 26.4 | 26.7 | 54.9 | 56.0 | 3% |

The share outside the rows is the stage inverters, the trim gates (since replaced by switched trim rows), the precharges and the SAE driver together, against the plan's 30% for the inverters alone.

## Capacitance split

`signoff sim signoff/sram.toml replica_caps` (build/studies/caps-write), every replica wordline low and the precharge off, from an AC run at VDD and at VDD/2:

| Corner | Stage bitline (fF) | Reference (fF) | Cr (fF) | Co (fF) | Bitline term |
| --- | --- | --- | --- | --- | --- |
| ss_cold | 26.0 | 44.2 | 36.3 | 7.9 | 0.417 |
| tt | 33.1 | 58.4 | 50.6 | 7.8 | 0.401 |
| ff_hot | 32.8 | 57.8 | 50.0 | 7.8 | 0.401 |
| fs_hot | 32.5 | 58.3 | 51.7 | 6.7 | 0.394 |

The budget of 0.40 is missed by 0.017 at ss_cold, its corner, and the measured ratio above is what the budget protects. At sf_cold the split gives Co = 23 fF, more than the gates and drains that each line carries alike can hold, so that run is not read as a split.

## Write

`signoff sim signoff/sram.toml write_check` (build/studies/caps-write): a 1.2 ns wordline pulse writes a cell of each polarity on a full column.

| Corner | Write 1 (ps) | Write 0 (ps) | Half the pulse (ps) |
| --- | --- | --- | --- |
| tt | 257 | 218 | 615 |
| ss_cold | 494 | 400 | 630 |
| ff_hot | 205 | 179 | 612 |
| sf_cold | 383 | 291 | 629 |
| fs_hot | 507 | 449 | 613 |

## Crossings

`make crossings` ran the shortest bench of each block at the crossings that the ranges allow. No block stopped working or missed a figure, so no row was added.

| Crossing | Corner in benches/studies.toml | Read SNM (mV) | Write 1 / write 0 (ps) | WL to SAE (ns) | Chain reset (ns) | Split at SAE (mV) | Read errors |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sf, 1.5 V, 85 C | sf_hot | 291 | 347 / 276 | | | | |
| sf, 1.95 V, 85 C | sf_hot_high | 337 | 218 / 178 | | | | |
| fs, 1.5 V, -40 C | fs_cold | 420 | 429 / 362 | 1.147 | 1.70 | | |
| ff, 1.5 V, 85 C | ff_hot_low | | | 0.769 | 1.24 | 1477 | 0 |
| ss, 1.5 V, -40 C, low passives | ss_cold_low_rc | 384 | 494 / 396 | 1.358 | 2.64 | 1500 | 0 |
| ff, 1.95 V, 85 C, high passives | ff_hot_high_rc | 373 | 212 / 183 | 0.505 | 0.89 | 1884 | 0 |

The snm figures and the write figures other than fs_cold's were run with the sense amplifier drawn and the replica column still on its schematic (build/studies/crossings-cells). The fs_cold write, the chain and the mc figures were run with the whole drawn core (build/studies/crossings-fs, crossings-ff, crossings-passives). Every replica bitline fell below 1 mV and every chain reset at every crossing.

## Datasheet runs

The datasheet's runs outside CI each have their own note or section: the trim sweep (`make trim-sweep`, trim-sweep.md), the model bench over supply and temperature (`make access-sweep`, model-agreement.md and the datasheet), the read path under mismatch (`make mismatch-access`, the datasheet), and setup and hold of the inputs (`make pin-timing`, pin-timing.md).
