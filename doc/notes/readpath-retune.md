# Read path retune

## Idle time in the replica chain

The first chain put one MIM capacitor unit (3 x 3.5 um, about 23.5 fF) on each stage bitline and two on the reference, and each stage took 0.5 to 0.6 ns at ss_cold. The bitlines of the read column were below 10% of VDD 0.57 ns after the wordline, while SAE came 2.44 ns after it, so about 1.9 ns of each access was idle. The units were there for the sigma ratio's bitline term, but the measured ratio does not need them.

The units were removed from every replica bitline. The stage inverter (4.0/0.15 over 0.42/0.15 since the layout, see below) has its DC trip at 0.74 V at ss_cold, against 0.75 V mid-rail. On the schematic with the old wire estimates and the 1.5 um inverter pmos, WL to SAE fell to 1.34 ns at ss_cold (`signoff sim signoff/sram.toml replica_chain`, build/work/lead/rc), and over 40 samples of `mc` at ss_cold the chain's sigma was 31.8 ps against the reference's 69.1 ps, a ratio of 0.460 (build/work/lead/mc40a). The replica bitlines still reach the rail before SAE, so full swing at SAE remains a property of the design.

The capacitance split (`replica_caps`, ss_cold, schematic, old wire estimates) gave a stage bitline of 19.2 fF and a reference of 30.4 fF, so Cr = 22.6 fF and Co = 7.9 fF and the bitline term is 0.445, above its budget of 0.40. Getting under 0.40 would take about 15 fF more of scaled capacitance on each stage, which is the delay that was just removed. The total ratio, which the term only bounds, is 0.46 against its budget of 0.55 and the limit of 0.7, so no capacitance was added back.

## Drawn stage wordlines

The first drawn replica column ran each stage wordline along a channel of parallel metal2 tracks from the inverter to the next stage's row and trim gates. The extracted wordlines carried about 10 fF of wiring each against the 1.2 fF estimate, the inverter delay rose from 127 ps to 216 ps, and WL to SAE at ss_cold rose from 1.34 ns to 1.96 ns on the extracted column (`signoff sim signoff/replica_chain.toml replica_chain`, build/work/lead/rcx). A sweep of the schematic with added wordline and bitline loads showed that a 3.0 um inverter pmos and a wordline of about 3 fF bring the chain back to about 1.33 ns. The pmos was doubled and the column was drawn again with each inverter beside the next stage's first row, which gave 1.64 ns extracted (build/work/replica2/run). Skewing the SAE driver (first nmos 2.25 um, output pmos 18 um), drawing the periphery dummies, shortening the bitline straps and cutting the sense amplifier's SAE wiring from 4.3 fF to 1.4 fF gave 1.44 ns (build/work/replica3/run). A 4.0 um pmos as five 0.8 um fingers, with the trim bits moved to metal4, gave 1.365 ns at ss_cold, inside the 1.4 ns row of signoff/replica_chain.toml (build/work/replica4/run and the closing CI run). replica-layout.md records each step.

## Reference dummy

The reference's periphery dummy had both sides of a write driver and a sense amplifier on its bitline, and their cross-coupled pmos fed it from VDD. The reference now carries two one-sided dummies with their far sides and supplies on VDD, as each chain stage carries one, and its lowest bitline over 40 samples at ss_cold is 0.6 mV (build/work/lead/mc40a).

## Rows-only mismatch

The first rows-only deck overrode mismatch_factor at the top level, and its sigma came out equal to the full run to seven digits. signoff restates the kit's mismatch parameters after the deck, so a top-level override is lost. The deck now puts the whole bench in a subcircuit with its own mismatch_factor of 0 and each replica row in one with 1, which nested parameters do honour.

A later rows-only run gave a larger sigma than the all-device schematic run it was compared with, because the renamed replica levels still took the drawn dummies and sense amplifiers from their layouts. Both runs of the comparison now use `--schematic`, so they simulate the same netlist and differ only in which devices vary.
