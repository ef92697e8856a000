# Trim codes that barely move SAE

The trim codes above 00 were meant to make SAE earlier by adding read paths to every stage of the replica chain. On the drawn chain they move it by about 1%. At ss_cold, `signoff sim signoff/sram.toml replica_chain --corner ss_cold --at trim=0,1,2,3` (extracted chain, 2026-12-24) gave a WL to SAE delay of 1.358, 1.354, 1.353 and 1.356 ns at codes 00, 01, 10 and 11, and the 40-sample mc run at every code (doc/notes/trim-sweep.md) moves the mean by 0.9% from code 00 to 11, while the sigma falls from 41.0 to 26.5 ps.

## Cause

Each trim row has its own wordline, driven from the stage wordline through a NAND gate and an inverter (replica_trim_gate), so that an idle row's access devices stay off (design review entry 1). Those two gates take longer than the stage itself. A probe of the schematic chain at ss_cold and code 01 (a copy of benches/replica_chain.sp with two more measures, `signoff sim ... --schematic --corner ss_cold --at trim=1`) gave 125 ps from the stage 2 wordline to its trim row's wordline, while the stage 2 replica bitline had already fallen to half the rail 87 ps after its wordline. The trim rows therefore turn on after the stage inverter has begun to switch, and add almost nothing to its discharge. The extracted chain is slower throughout, but the order of the two delays is the same.

## Fix, not yet made

The trim rows' wordlines must rise with the stage wordline, not after it. Two ways keep an idle row's access devices off:

- drive each trim wordline by its own gate from the previous stage's replica bitline, a NOR of that bitline and the inverted trim bit, in parallel with the stage inverter, so both wordlines see one gate delay (stage 1 takes an equal gate from the replica wordline driver's input);
- keep one stage wordline for all rows and put the trim bit on the replica cells' pull-down gates, which needs the source-follower case of design review entry 1 to be worked again.

Either change redraws the replica column, its reference and their extraction, and needs its own review entry. Every row of the specification is held at code 00, which this does not affect, so the trim table of the datasheet is given as measured and the item stands in signoff/pending as trim_effect.
