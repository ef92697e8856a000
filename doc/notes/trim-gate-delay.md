# Trim codes that barely move SAE

The trim codes above 00 were meant to make SAE earlier by adding read paths to every stage of the replica chain. On the drawn chain they move it by about 1%. At ss_cold, `signoff sim signoff/sram.toml replica_chain --corner ss_cold --at trim=0,1,2,3` (extracted chain, 2026-12-24) gave a WL to SAE delay of 1.358, 1.354, 1.353 and 1.356 ns at codes 00, 01, 10 and 11, and the 40-sample mc run at every code (doc/notes/trim-sweep.md) moves the mean by 0.9% from code 00 to 11, while the sigma falls from 41.0 to 26.5 ps.

## Cause

Each trim row has its own wordline, which was driven from the stage wordline through a NAND gate and an inverter (replica_trim_gate), so that an idle row's access devices stay off (design review entry 1). Those two gates take longer than the stage itself. A probe of the schematic chain at ss_cold and code 01 (a copy of benches/replica_chain.sp with two more measures, `signoff sim ... --schematic --corner ss_cold --at trim=1`) gave 125 ps from the stage 2 wordline to its trim row's wordline, while the stage 2 replica bitline had already fallen to half the rail 87 ps after its wordline. The trim rows therefore turn on after the stage inverter has begun to switch, and add almost nothing to its discharge. The extracted chain is slower throughout, but the order of the two delays is the same.

## Fix

The NAND gate and inverter were replaced by a transmission gate from the stage wordline, as described in Trim wordlines through transmission gates (doc/notes/trim-transmission-gate.md). It makes the codes move SAE by about 20% at ff_hot, but at ss_cold the steps are still not monotonic, and that note gives the cause. The other way listed before, one stage wordline for all rows, was then worked out with a bitline switch in each trim row, which keeps an idle row's inner nodes off the bitline (the source-follower case of design review entry 1), and is the trim scheme of the column now (Trim rows on the stage wordline).
