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

  // the state is held in the output flops, in the order {READY, SLEEP, HDR_WEAK_N, HDR_MAIN_N, DISCHARGE}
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

  // asleep is the only state with the weak header off
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (CLK),
    .GATE (EN | ~HDR_WEAK_N),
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
  assign to_asleep = ~EN & SLEEP;

  assign state_next = state_t'({
    EN & ~HDR_MAIN_N,
    HDR_MAIN_N | (~EN & ~READY),
    to_asleep,
    HDR_WEAK_N | to_asleep,
    to_asleep
  });

  always_ff @(posedge gated_clock or negedge RST_N) begin
    if (!RST_N) state <= ASLEEP;
    else        state <= state_next;
  end

  assign {READY, SLEEP, HDR_WEAK_N, HDR_MAIN_N, DISCHARGE} = state;

endmodule
