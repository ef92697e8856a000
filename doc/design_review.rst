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
     - ``mc`` in CI (40 samples at ss_cold). The 300-sample run outside CI is later.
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
     - later: the planted faults are not written yet; CPU time per bench is recorded in
       ``doc/notes/cpu-time.md``.
   * - 8
     - With edge-triggered registers and a kit-like output latch the access reaches 5.0 to 5.3 ns at ss_cold.
     - minor
     - Input latches as in finding 5; SAE to Q budgeted at 1.3 ns.
     - ``rw`` printing ``clk_to_wl_ns``, ``wl_to_sae_ns`` and ``sae_to_q_ns`` at every corner.
   * - 9
     - Every trim code above 00 only makes SAE earlier, so the bitline differential can fall below 100 mV.
     - minor
     - The datasheet gives the fastest code that still meets the bitline margin at each corner.
     - later: the trim sweep of ``mc`` at ss_cold is not run yet.
   * - 10
     - EN raised again during sleep entry: the sequencer has no way back, so the headers turn off, a full
       wake-up follows, and data is valid 300 ns plus the access time after EN rose.
     - major
     - EN sampled at 1 before the headers turn off keeps them on, clears SLEEP and raises READY at that edge.
     - ``tests/rtl/wake_sequencer_tb.sv`` with EN low for one, two and three sampled edges, run by pytest.
