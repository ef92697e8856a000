# Output latch

Each bit of Q is held by an output_latch on the always-on rail VDD. It takes the sense amplifier's SO and SOB, which are both 0 while SAE is low and of which exactly one rises after SAE, and changes Q only on a read. It holds Q through writes, idle cycles and sleep, and RST_N clears it. Every figure below is from the schematic netlists with estimated wire loads.

| Port | Dir | Domain | Function |
| --- | --- | --- | --- |
| SO, SOB | in | VVDD | sense amplifier outputs, SO rising for a stored 1 and SOB for a stored 0 |
| RDEN | in | VVDD | 1 for a read access and 0 for a write, steady while SO or SOB is high |
| SLEEP | in | VDD | 1 holds Q whatever SO, SOB and RDEN do |
| RST_N | in | VDD | 0 clears Q asynchronously |
| Q | out | VDD | read data into a kit flop input and 10 fF |
| VDD, VSS | supply | | always-on rail and ground |

## Circuit

The latch is static CMOS throughout. A NAND3 and an inverter form RD, which is 1 only for a read while SLEEP is 0 and RST_N is 1. A NAND2 of SO and RD gives the active-low set S_N. Q is the output of one complex gate, Q = not (S_N and (QB or (SOB and RD))), and QB is a NAND2 of Q and RST_N that closes the loop.

A read of 1 pulls S_N low, which turns on the 2.5/0.18 set PMOS into Q and turns off the NMOS foot under the hold path, so Q rises two gates after SO. A read of 0 turns on the three-high NMOS stack (SOB, RD, S_N) into Q and turns off the PMOS branch under the hold path, so Q falls one gate after SOB. Neither edge fights a keeper, because every input that drives Q also opens the part of the gate that holds the old value. QB then follows Q, and from that point the latch holds itself. SAE must therefore stay high until QB has settled, which is the sae_to_hold_ns figure below.

With RD at 0 (a write, sleep or reset) both the set and the reset paths are cut, and with SO and SOB at 0 the gate is an inverter of QB. While SLEEP is 1, SLEEP_N alone holds RD at 0, so SO, SOB and RDEN can float anywhere between 0 and VVDD without moving Q and without a current path from VDD to VSS. RST_N forces QB to 1 and RD to 0, which clears Q even when a set is in progress.

PMOS devices that are off in sleep with the full supply across them are 0.18 or 0.5 long. In the kit's models a 0.15-long pfet_01v8 leaks about 4 nA at 0.42 wide and 90 nA at 2 wide at ff_hot, against about 1 nA for 2.0/0.18 and a few pA at 0.5 long. The NMOS devices are all 0.15 long, since an nfet_01v8 of these sizes leaks below 0.1 nA at ff_hot.

## Previous latch

The first output latch was a cross-coupled pair with 0.42/0.5 PMOS keepers, set and reset through three-high NMOS stacks (SO or SOB, RDEN, SLEEP_N), and an output inverter. A read of 0 had to pull one side down against the keeper that held it and then raise the other side through the other 0.42/0.5 keeper before the output inverter could move Q. That long-channel pull-up was the slowest edge of the read path, and SAE to Q reached 1.58 ns at ss_cold and 1.47 ns at sf_cold in the whole-macro run against a budget of 1.0 ns. Its 2/0.15 output PMOS also leaked about 90 nA at ff_hot whenever Q was 0, about 55 nA a latch on average, or 0.9 uA for the 16 latches against the 5 uA sleep row.

The output path testbench with the previous latch's netlist in place of the new one gives 1.60 ns at ss_cold and 1.49 ns at sf_cold (read of 0 in both), within 0.02 ns of the whole-macro figures, and 0.64 ns and 0.55 ns for a read of 1.

## Testbench

The output path testbench drives sae_driver from a kit buffer and loads SAE with 16 sense amplifiers and 9.6 fF of wire in 16 sections. The two paths that are measured sit at the far end. Their bitlines are held by kit buffers with 30 fF each, one at the rail and the other at 0, in opposite senses, so every read exercises both polarities. Each SO and SOB carries 2 fF of wire, and each Q a kit flop input and 10 fF. RDEN comes from a kit buffer on VVDD with 10 fF of wire.

| Time (ns) | Cycle | Expected Q of path a, path b |
| --- | --- | --- |
| 0 to 4 | reset, path b starting from 1 | 0, 0 |
| 10 | read | 1, 0 |
| 20 | read, data inverted | 0, 1 |
| 30 | write (RDEN = 0), data inverted again | 0, 1 held |
| 40 | SLEEP = 1 with RDEN = 1 and SAE pulsed | 0, 1 held |
| 50 | read | 1, 0 |
| 54 to 112 | sleep, RDEN = 0 | held |
| 112 to 115 | reset | 0, 0 |

sae_to_q_ns is the worst of the five Q edges from SAE at 50% at the driver output to Q at 50%. latch_hold_na is the latch's own VDD current averaged from 90 ns to 110 ns in sleep, per latch, with one latch at 0 and the other at 1. The bench also prints the counts reset_errors, read_errors, write_disturb and sleep_disturb.

## Results

| Corner | SAE to Q (ns) | SAE to SO (ns) | Q rise (ns) | Q fall (ns) | SAE to hold (ns) | Sleep current a latch (nA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.31 | 0.17 | 0.31 | 0.29 | 0.41 | 1.1 |
| ss_cold | 0.66 | 0.36 | 0.66 | 0.58 | 0.81 | 0.4 |
| ff_hot | 0.23 | 0.12 | 0.23 | 0.22 | 0.30 | 3.7 |
| sf_cold | 0.58 | 0.31 | 0.58 | 0.49 | 0.72 | 0.7 |
| fs_hot | 0.45 | 0.23 | 0.45 | 0.45 | 0.58 | 1.4 |

Every corner gave 0 reset errors, 0 read errors, 0 write disturbs and 0 sleep disturbs. The sense amplifier's own output stage (SAE to SO) is about 55% of SAE to Q at every corner. The latch adds 0.30 ns at ss_cold, and the worst edge is a read of 1, set by the sense amplifier's series PMOS output and the 2.5/0.18 set PMOS at a slow, cold PMOS corner. The 16 latches draw about 60 nA at ff_hot in sleep.

Two crossings were run once with the same testbench: ff_hot at 1.5 V gave 0.36 ns and ss at 85 C gave 0.54 ns, with no errors in either.

The whole-macro read bench at ss_cold with the new latch gave the figures below. The replica chain differed from the one of the earlier whole-macro run, so access time and WL to SAE are not comparable with that run, while SAE to Q is. SAE stayed high for at least 2.75 ns in every access of that run, against the 0.81 ns that the latch needs.

| Figure at ss_cold | Value |
| --- | --- |
| bit_errors | 0 |
| access_ns | 2.72 |
| clk_to_wl_ns | 0.86 |
| wl_to_sae_ns | 1.28 |
| sae_to_q_ns | 0.58 (1.58 with the previous latch) |
| unaddressed_wl_max_v | 0.003 |

## Runs

The figures above come from `signoff sim CONFIG output_path --corner C` at each of the five corners, `--corner ff_hot --at vdd=1.5` and `--corner ss_cold --at temp=85`, and `signoff sim CONFIG rw --corner ss_cold`, with a private configuration that listed the same leaf cells, [spice] options and corners as signoff/sram.toml and added the output path testbench. The previous latch's figures come from the same output path decks at ss_cold, sf_cold and ff_hot with its netlist substituted, run directly in ngspice.
