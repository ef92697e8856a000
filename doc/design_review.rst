Design review
=============

The plan was reviewed before design by working concrete cases through it, and fixed. Each finding is kept
below with the run or test that covers it. A finding marked "later" has no covering run yet, and its part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Idle trim rows held at VDD act as source followers into the replica bitline, so at ff_hot the stage 2
       bitline parks above the trip point and SAE never rises; the reference stalls even at ss_cold.
     - blocker
     - Both inner nodes of every replica row sit at 0. Each trim row has its own wordline gated by its trim
       bit. Dummy rows of the reference have their access gates at VSS.
     - ``signoff sim signoff/sram.toml replica_chain`` at all five corners and ``--at trim=0,1,2,3``, printing
       each stage's lowest replica bitline and the WL-to-SAE delay; ``mc`` must fire in every sample.
   * - 2
     - In sleep, a replica precharge on VVDD lets the replica bitlines fall to about ``|Vtp|``, and the
       always-on stage inverters then raise the replica wordlines of stages 2 to 4.
     - blocker
     - The replica precharge is on VDD, gated by ``rpre_gate``, an always-on NOR that holds it on while
       SLEEP is 1 or while VVDD (and so ACC_N) is low.
     - ``wake`` at ff_hot printing ``rbl1_sleep_min_v`` to ``rbl4_sleep_min_v`` and ``rwl1_sleep_max_v`` to
       ``rwl4_sleep_max_v`` beside ``idd_sleep_ua``;
       ``replica_sleep`` with VVDD held at 0 V.
   * - 3
     - With the clock running in sleep, the sequencer's flops and a VDD clock buffer for the input registers
       draw 5.7 to 10.9 uA at ff_hot against the 5 uA row.
     - blocker
     - The sequencer's clock passes a kit clock gate (``sky130_fd_sc_hd__dlclkp_1``) enabled by EN or any
       state other than asleep. The periphery's clock buffer is on VVDD. The bench measures the macro's own
       VDD pin.
     - ``wake`` at ff_hot (``idd_sleep_ua``); ``sequencer`` at ff_hot (``idd_seq_sleep_ua``). The flow's
       power report is later.
   * - 4
     - Fixed capacitance on every replica bitline and slow stage inverters pull the SAE sigma ratio to about
       0.69 at ss_cold.
     - major
     - Replica bitlines are the real bitline scaled by 2/M with a scaled periphery dummy; fixed capacitance
       is kept small; each stage discharges for at least twice its inverter's delay.
     - ``mc`` in CI (40 samples at ss_cold); ``make mc-300`` outside CI (``doc/notes/studies.md``).
   * - 5
     - With edge-triggered input registers CLK to WL is 2.1 to 2.8 ns at ss_cold, so meeting the 1.5 ns
       budget would open the previous row.
     - major
     - A, CEN, WEN and D are held by latches that are transparent while CLK is low and no access runs, so
       the predecoders settle before the edge.
     - ``rw`` printing ``clk_to_wl_ns`` and ``unaddressed_wl_max_v`` at every corner.
   * - 6
     - The kit's sf corner is fast NMOS and slow PMOS, and fs the reverse, so the hardest write is at fs_hot.
     - major
     - The write is budgeted at fs_hot, SNM at sf_cold and ff_hot.
     - ``snm`` at all five corners printing ``read_snm_mv`` and ``write_trip_mv``.
   * - 7
     - CI's benches multiply to about 4.5 CPU hours with faults on long rows.
     - major
     - Circuit faults aim at short rows; the model bench reads on transistors once; sweeps are make targets.
     - The four planted faults, two on short rows (``snm``, ``logic``), one on the model bench and one on
       ``replica_chain``'s LVS; CPU time per bench in ``doc/notes/cpu-time.md``, where the closing run's
       37.2 minutes stand against the 30-minute aim (``ci_wall_time`` in ``signoff/pending``).
   * - 8
     - With edge-triggered registers and a kit-like output latch the access reaches 5.0 to 5.3 ns at ss_cold.
     - minor
     - Input latches as in finding 5; SAE to Q budgeted at 1.3 ns.
     - ``rw`` printing ``clk_to_wl_ns``, ``wl_to_sae_ns`` and ``sae_to_q_ns`` at every corner.
   * - 9
     - Every trim code above 00 only makes SAE earlier, so the bitline differential can fall below 100 mV.
     - minor
     - The datasheet gives the fastest code that still meets the bitline margin at each corner.
     - ``make trim-sweep`` (``doc/notes/trim-sweep.md``): every code keeps at least 1496 mV at ss_cold, and
       the datasheet's trim table gives code 11 as the fastest.
   * - 10
     - EN raised again during sleep entry: the sequencer has no way back, so the headers turn off, a full
       wake-up follows, and data is valid 300 ns plus the access time after EN rose.
     - major
     - EN sampled at 1 before the headers turn off keeps them on, clears SLEEP and raises READY at that edge.
     - ``tests/rtl/wake_sequencer_tb.sv`` with EN low for one, two and three sampled edges, run by pytest,
       and the ``logic`` bench on the model with an access at the edge where READY returns.
   * - 11
     - SAE fired about 1.9 ns after the bitline had reached the rail at ss_cold, because a capacitor unit of
       about 23.5 fF was over half of each stage bitline.
     - major
     - The capacitor units are gone from every replica bitline. The stage inverter (4.0/0.15 over 0.42/0.15)
       has its DC trip at 0.74 V at ss_cold and sits beside the rows its wordline drives. With the drawn core
       extracted, WL to SAE is 1.365 ns at ss_cold against 1.4 ns and the sigma ratio is 0.413 over 40
       samples. Full swing at SAE remains a property of the design.
     - ``mc`` printing ``low_at_sae_v`` and the signed splits; ``replica_chain`` printing each stage's time,
       held to 1.4 ns by the row of ``signoff/replica_chain.toml``; the 300-sample ``make mc-300``.
   * - 12
     - No bench wrote or read rows 6 to 9, so a dead row or a row gate on the wrong predecode line there gave
       no bit error.
     - major
     - ``rw`` writes and reads all 16 rows in both passes on a 15 ns cycle. ``wake`` writes and reads rows 0, 5,
       10 and 15, one on each line of both predecoders. The project's row ``unaddressed_wordline`` holds the
       highest unaddressed wordline to 0.15 V.
     - ``rw`` at every corner, held to ``bit_errors`` and ``unaddressed_wordline``; ``wake`` at every corner.
   * - 13
     - ``mc`` took abs(BL - BLB) at SAE and read one polarity only, so a flipped cell or the wrong side falling
       passed.
     - moderate
     - ``mc`` reads a stored 1 and a stored 0 on two columns of the addressed wordline and prints the smaller
       signed split in the expected direction, and a read-error count held at 0 by the project's row
       ``mc_read_errors``.
     - ``mc`` in CI (40 samples at ss_cold).
   * - 14
     - The reference's periphery dummy put both sides of a write driver and a sense amplifier on its bitline,
       so their cross-coupled PMOS fed current into it (164 mV floor at ss_cold, 531 mV at ff_hot).
     - moderate
     - Two one-sided dummies with the far side and the supply on VDD, as on each chain stage.
     - ``mc`` printing ``reference_min_v`` (0.9 mV or less over 40 samples at ss_cold, drawn core
       extracted).
   * - 15
     - An extracted chain against a schematic reference would compare two kinds of netlist.
     - moderate
     - The reference is drawn from the same replica row, precharge, inverter and SAE driver layouts as the
       column and extracted with it (``signoff/replica_chain.toml``).
     - ``mc`` before and after extraction, both recorded in ``doc/notes/studies.md``.
   * - 16
     - SAE to Q took 1.58 ns at ss_cold, through a ratioed set stack fighting a long-channel keeper.
     - moderate
     - The output latch is unratioed static CMOS. SAE to Q is 0.31 to 0.66 ns over the five corners on the
       ``output_path`` bench (schematic), and 0.26 to 0.62 ns in ``rw`` with the drawn core extracted.
     - ``rw`` printing ``sae_to_q_ns`` at every corner; the design bench ``output_path``.
   * - 17
     - Eight read-path schematics and five symbols were typed out by scripts, so an edit made in xschem was
       overwritten or failed the generated-file check.
     - minor
     - The schematics and symbols are the edited sources, and the two scripts are gone.
     - ``make check-generated`` names no cell; ``make netlists`` netlists every cell in the build.
   * - 18
     - The capacitance split behind the bitline term and the fs_hot write check had no committed bench.
     - minor
     - Both are design benches of ``signoff/sram.toml`` that no row reads: ``replica_caps`` and
       ``write_check``.
     - ``signoff sim signoff/sram.toml replica_caps write_check``, recorded in ``doc/notes/studies.md``.
   * - 19
     - Every trim code above 00 moves the mean SAE delay by less than 1% at ss_cold, because a trim row's wordline rises
       125 ps after the stage wordline (schematic), later than the stage bitline's fall to half the rail
       (87 ps).
     - moderate
     - Later. The trim rows' wordlines must rise with the stage wordline (``doc/notes/trim-gate-delay.md``);
       every row of the specification is held at code 00.
     - ``make trim-sweep`` (mc at every code at ss_cold, ``doc/notes/trim-sweep.md``); stands in
       ``signoff/pending`` as ``trim_effect``.
   * - 20
     - Block runs at a 5 ps step limit ran 3.5% to 7% faster than the whole macro, whose benches limit the
       step to 500 ps, so the model built from them would carry the simulator's step error as a model error.
     - minor
     - The model bench's block deck runs with the macro's transient settings, and the step error of the
       whole-macro figures is stated with the model's results (``doc/notes/model-agreement.md``).
     - ``model`` at every corner, printing ``access_error_pct``; the planted fault ``sae_wire_units``.
   * - 21
     - The trim codes did not move SAE: each trim row's wordline came from its stage wordline through a NAND and
       an inverter, and rose after the stage bitline had fallen to half the rail, so the extracted chain gave
       1.358, 1.354, 1.353 and 1.356 ns at codes 00 to 11 at ss_cold.
     - serious
     - Every trim row sits on its stage wordline from the start, and its trim bit switches its read current
       (``replica_trim_switch``: an nmos switch between each bitline and its access device, and the pull-down
       gates, on the trim bit). Transmission gates from the stage wordline were drawn first and failed at
       ss_cold (entry 28). The stage inverter's pmos grew from 4.0 to 4.8 um for the six access gates that
       every stage wordline now carries. WL to SAE is 1.394, 1.080, 0.938 and 0.859 ns at ss_cold and 0.514,
       0.390, 0.336 and 0.306 ns at ff_hot at codes 00 to 11, extracted (``doc/notes/trim-footer-study.md``).
     - ``replica_chain`` at every code in one transient, printing ``trim_step_min_ps``, held at ss_cold by the
       project's row ``trim_step``; ``make trim-sweep`` at ss_cold and ff_hot (``doc/notes/trim-sweep.md``).
   * - 22
     - The model's WL to SAE at the four codes came from block runs at a 500 ps step limit, whose error (3.7% at
       code 00 and 11% at code 11 at ss_cold) exceeded the codes' effect, and no model read was compared at any
       code but 00.
     - moderate
     - The block runs use a 10 ps step limit. The model bench reads rows after writes at code 00 and at code 11
       in the model and in the transistor run and holds the worse error to the limit. It leaves
       ``model_parameters_<corner>.svh`` in each corner's run folder, and the datasheet says that a set holds
       only at its own corner.
     - ``model`` at every corner, printing ``access_error_code0_pct``, ``access_error_code3_pct`` and
       ``access_error_pct``.
   * - 23
     - Every whole-macro timing figure carried the error of the 500 ps step limit, unstated.
     - moderate
     - The short decks that time edges for the trim steps and the model were compared with a 5 ps run at ss_cold
       and ff_hot: ``replica_chain`` runs at 5 ps, ``mc`` and the model's block runs at 10 ps, the model's
       transistor run at 500 ps with trtol 1 (at most 0.87% from a 5 ps run on every timed read at both
       corners). rw and active keep 500 ps with the default trtol, which reads 2.2% to 2.6% late
       at ss_cold and 7.5% to 8.2% late at ff_hot at code 00 on the model bench's sequence; that error is
       stated beside rw's access.
     - ``doc/notes/step-control.md``, runs of 2026-12-24 at ss_cold and ff_hot (rw itself was not run at
       5 ps).
   * - 24
     - HDR_MAIN_N was the Q of a flop that the next state also read and drove the main header's gates, so it
       fell in about 4 ns at ss_cold and a wake-up with edges 3 ns apart left READY and SLEEP both high. The
       flow's constraints loaded it with 0.1 pF.
     - serious
     - The state stays in the flops. READY, SLEEP and both header gates leave the sequencer through kit buffers
       outside the next-state logic (buf_16 on HDR_MAIN_N), and the flow's constraints carry each output's
       measured load (0.46 pF on HDR_MAIN_N).
     - ``sequencer`` at ss_cold and ff_hot with edges 3 ns apart, held by the project's row
       ``sequencer_states``; ``flow`` with its slacks and slew checks; ``logic`` on the RTL and the netlist.
   * - 28
     - Trim gates driven from the replica bitlines would add 9 to 15 fF to three of the four stage bitlines,
       past the 1.4 ns budget at code 00, and spoil the sigma ratio.
     - serious
     - No gate input lands on a replica bitline or on the replica driver's input. The transmission gates that
       the review proposed instead were drawn and measured: they leave Co at 7.81 fF, but pass mid-rail slowly
       at 1.5 V and -40 C and load the stage wordline, so the codes ran 1.386, 1.256, 1.245 and 1.273 ns at
       ss_cold (``doc/notes/trim-transmission-gate.md``). Nine sizings and variants of a pass gate failed the
       same way. The switched trim row of entry 21 replaced them.
     - ``replica_caps`` at ss_cold, extracted: Co is 16.1 fF against 7.8 fF with the transmission gates, most of
       it at the deck's half-rail bias point, which lies on the fall of the stage inverter's input capacitance
       at its threshold (13.0 against 10.7 fF at VDD alone); the sigma ratio from ``mc`` is 0.504 at code 00
       against 0.548 before. ``replica_chain`` at code 00.
   * - 29
     - Stage 1's trim rows, gated from the replica NAND's output on VVDD, would pull RBL1 against its always-on
       precharge in sleep at any code but 00.
     - serious
     - No trim row has a wordline of its own: every row conducts only while its stage wordline is high, and
       every stage wordline is clamped or held low through sleep and the ramp.
     - ``replica_sleep`` with the replica NAND and driver, VVDD at 0 V and ramping, at code 11; ``wake``
       printing ``idd_sleep_ua`` at code 00 and ``idd_sleep_code3_ua`` at code 11.
   * - 30
     - On a 16-row bitline every code fires after full swing, so a tester-style trim search that sees only Q has
       nothing to choose.
     - serious
     - The datasheet gives a trim table from ``mc`` at every code at ss_cold and ff_hot, and recommends one code
       for every die. A per-die search waits for a test mode that gives the code a failure to control.
     - ``make trim-sweep``; the project's row ``mc_read_errors_recommended`` in CI.
   * - 32
     - A converged step in every whole-macro bench would cost about four times their CPU.
     - serious
     - Only the short decks and the model's transistor run are converged; rw, wake and active keep 500 ps,
       wake with trtol 1 after a long step flipped a bitcell in its solution at fs_hot
       (``doc/notes/wake-step-flip.md``).
     - ``doc/notes/step-control.md``; CPU per bench in ``doc/notes/cpu-time.md``.
   * - 33
     - A plain ``signoff run signoff/sram.toml`` starts eight simulations, and eight whole-macro runs of 3.1 GB
       each ran the 24 GB machine out of memory.
     - moderate
     - Later. The memory is the kit's model cards copied for each of the 4,091 transistor instances, because the
       corner's parameter file that the sign-off header includes writes four process parameters with an AGAUSS
       term. The project cannot change that file or the header, so the Makefile keeps at most six jobs
       (``doc/notes/macro-memory.md``).
     - ``active`` at tt under ``/usr/bin/time -v``; stands in ``signoff/pending`` as ``macro_memory``.
   * - 34
     - A read in the cycle after a write was slower than any read that rw timed.
     - moderate
     - rw and the model bench read rows in the cycle after a write, of the same row and of another. The cause
       is the sense amplifier's output pull-up, whose middle node keeps the charge of the last firing, so a
       firing in the same direction as the last one is about 20 ps slower (``doc/notes/read-after-write.md``).
       Exchanging the two series pmos reverses the history rather than removing it (a read after a read 24 ps
       slower, extracted), so the cell is unchanged, and the datasheet states the 16 ps penalty at ss_cold.
     - ``rw`` at every corner; ``model`` at every corner.
   * - 35
     - The sleep currents lacked their clock rate and cell view; the README gave the theory's MDRBD spread
       factor as the macro's.
     - minor
     - Stated 20 MHz and the kit netlists' missing layout capacitance; gave both factors.
     - Wording only; no run.
