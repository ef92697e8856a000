module wake_sequencer (
  input  logic CLK,
  input  logic EN,
  input  logic RST_N,
  output logic READY,
  output logic SLEEP,
  output logic HDR_WEAK_N,
  output logic HDR_MAIN_N,
  output logic DISCHARGE
);

  // the state is held in five flops, in the order {READY, SLEEP, weak header off, main header off, DISCHARGE}
  typedef enum logic [4:0] {
    ASLEEP   = 5'b01111,
    WEAK_ON  = 5'b01010,
    MAIN_ON  = 5'b01000,
    AWAKE    = 5'b10000,
    DRAINING = 5'b00000
  } state_t;

  state_t state;
  state_t state_next;
  logic   gated_clock;
  logic   to_asleep;
  logic   awake;
  logic   sleep_state;
  logic   weak_off;
  logic   main_off;

  assign {awake, sleep_state, weak_off, main_off} = state[4:1];

  // asleep is the only state with the weak header off
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (CLK),
    .GATE (EN | ~weak_off),
    .GCLK (gated_clock)
  );

  // next state, minimised over the five codes above
  // MAIN_ON doubles as the second step of sleep entry (SLEEP set, both headers still on), and any
  // other code reaches ASLEEP or WEAK_ON within two clocked edges
  //   ASLEEP   -> EN ? WEAK_ON : ASLEEP
  //   WEAK_ON  -> EN ? MAIN_ON : ASLEEP
  //   MAIN_ON  -> EN ? AWAKE   : ASLEEP
  //   AWAKE    -> EN ? AWAKE   : DRAINING
  //   DRAINING -> EN ? AWAKE   : MAIN_ON
  assign to_asleep = ~EN & sleep_state;

  assign state_next = state_t'({
    EN & ~main_off,
    main_off | (~EN & ~awake),
    to_asleep,
    weak_off | to_asleep,
    to_asleep
  });

  always_ff @(posedge gated_clock or negedge RST_N) begin
    if (!RST_N) state <= ASLEEP;
    else        state <= state_next;
  end

  assign DISCHARGE = state[0];

  // output drivers
  // The next state reads its own flops, so no load of the macro slows a state bit. The main header's
  // 400 um of hvt gate takes about 0.46 pF at ff_hot, more than twice a kit flop's max_capacitance, and
  // SLEEP carries the clamps, output latches and control. The flow keeps these cells as instantiated.
  sky130_fd_sc_hd__buf_4 ready_driver (
    .A (awake),
    .X (READY)
  );

  sky130_fd_sc_hd__buf_4 sleep_driver (
    .A (sleep_state),
    .X (SLEEP)
  );

  sky130_fd_sc_hd__buf_2 weak_driver (
    .A (weak_off),
    .X (HDR_WEAK_N)
  );

  sky130_fd_sc_hd__buf_16 main_driver (
    .A (main_off),
    .X (HDR_MAIN_N)
  );

endmodule
