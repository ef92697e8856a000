`timescale 1ns / 1ps

module logic_tb;

  // The model runs on the budgets of the architecture's budget table, with every trim code at the default
  // code's 1.4 ns and a bitline slope that reaches the rail 0.9 ns after the wordline. This bench checks
  // function only, and none of its figures is a timing figure.
  localparam real VDD = 1.8;
  localparam real T_CLK_WL = 1.5;
  localparam real T_WL_SAE = 1.4;
  localparam real BL_SLOPE = 2.0;
  localparam real SA_OFFSET = 0.010;
  localparam real T_SAE_Q = 1.0;

  // the second instance splits 11.2 mV at the default code and 9.6, 8.0 and 6.4 mV at the faster codes,
  // so only the default code reads above the 10 mV offset
  localparam real LOW_SLOPE = 0.008;

  localparam real PERIOD = 15.0;
  localparam real LAUNCH = 2.0;
  localparam real SETTLE = 12.0;

  // the kit's flop models switch 1 ns after their clock or reset under UNIT_DELAY=#1
  localparam real UNIT_DELAY = 1.0;

  // {READY, SLEEP, HDR_WEAK_N, HDR_MAIN_N, DISCHARGE} of the sequencer's state table
  localparam logic [4:0] ASLEEP   = 5'b01111;
  localparam logic [4:0] WEAK_ON  = 5'b01010;
  localparam logic [4:0] MAIN_ON  = 5'b01000;
  localparam logic [4:0] AWAKE    = 5'b10000;
  localparam logic [4:0] DRAINING = 5'b00000;

  logic        CLK = 1'b0;
  logic        CEN = 1'b1;
  logic        WEN = 1'b1;
  logic        EN = 1'b0;
  logic        RST_N;
  logic [3:0]  A;
  logic [15:0] D;
  logic [1:0]  TRIM = 2'b00;
  wire  [15:0] Q, low_split_q;
  wire         READY, low_split_ready;

  sram16x16 #(
    .VDD        (VDD),
    .T_CLK_WL   (T_CLK_WL),
    .T_WL_SAE_0 (T_WL_SAE),
    .T_WL_SAE_1 (T_WL_SAE),
    .T_WL_SAE_2 (T_WL_SAE),
    .T_WL_SAE_3 (T_WL_SAE),
    .BL_SLOPE   (BL_SLOPE),
    .SA_OFFSET  (SA_OFFSET),
    .T_SAE_Q_RISE (T_SAE_Q),
    .T_SAE_Q_FALL (T_SAE_Q)
  ) dut (
    .CLK   (CLK),
    .CEN   (CEN),
    .WEN   (WEN),
    .A     (A),
    .D     (D),
    .Q     (Q),
    .EN    (EN),
    .RST_N (RST_N),
    .READY (READY),
    .TRIM  (TRIM)
  );

  sram16x16 #(
    .VDD        (VDD),
    .T_CLK_WL   (T_CLK_WL),
    .T_WL_SAE_0 (1.4),
    .T_WL_SAE_1 (1.2),
    .T_WL_SAE_2 (1.0),
    .T_WL_SAE_3 (0.8),
    .BL_SLOPE   (LOW_SLOPE),
    .SA_OFFSET  (SA_OFFSET),
    .T_SAE_Q_RISE (T_SAE_Q),
    .T_SAE_Q_FALL (T_SAE_Q)
  ) low_split (
    .CLK   (CLK),
    .CEN   (CEN),
    .WEN   (WEN),
    .A     (A),
    .D     (D),
    .Q     (low_split_q),
    .EN    (EN),
    .RST_N (RST_N),
    .READY (low_split_ready),
    .TRIM  (TRIM)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  int          failures = 0;
  int          checks = 0;
  int          refusals = 0;
  string       phase = "start";
  logic        en_level = 1'b0;
  logic [15:0] q_expected = 'x;

  function automatic logic [4:0] state();
    return {READY, dut.sleep, dut.header_weak_n, dut.header_main_n, dut.discharge};
  endfunction

  task automatic compare_word(string where, string what, logic [15:0] seen, logic [15:0] expected);
    checks++;
    if (seen !== expected) begin
      failures++;
      $display("%t %s: %s = %h, expected %h", $realtime, where, what, seen, expected);
    end
  endtask

  task automatic compare_state(string where, logic [4:0] expected);
    checks++;
    if (state() !== expected) begin
      failures++;
      $display("%t %s: READY SLEEP HDR_WEAK_N HDR_MAIN_N DISCHARGE = %b, expected %b", $realtime, where, state(),
               expected);
    end
  endtask

  // expected values by edge number, checked SETTLE after that edge; Icarus loses the automatic variables
  // of a task's join_none thread once the task returns, so the checks are kept here instead
  localparam int EDGES = 6000;
  int          edges = 0;
  int          checked_edge;
  bit          due [EDGES];
  logic [15:0] q_due [EDGES];
  logic [4:0]  state_due [EDGES];
  string       phase_due [EDGES];
  bit          low_split_due [EDGES];
  logic [15:0] low_split_q_due [EDGES];

  always @(posedge CLK) begin
    edges++;
    checked_edge = edges;
    #(SETTLE);
    if (due[checked_edge]) begin
      compare_word(phase_due[checked_edge], "Q", Q, q_due[checked_edge]);
      compare_state(phase_due[checked_edge], state_due[checked_edge]);
    end
    if (low_split_due[checked_edge])
      compare_word(phase_due[checked_edge], "Q of the low-split instance", low_split_q,
                   low_split_q_due[checked_edge]);
  end

  // inputs for the next edge, then Q and the state checked after that edge
  task automatic drive(logic cen, logic wen, logic [3:0] address, logic [15:0] word, logic [4:0] after);
    @(posedge CLK);
    #(LAUNCH);
    EN = en_level;
    CEN = cen;
    WEN = wen;
    A = address;
    D = word;
    due[edges + 1] = 1'b1;
    q_due[edges + 1] = q_expected;
    state_due[edges + 1] = after;
    phase_due[edges + 1] = phase;
  endtask

  // an idle cycle drives unknown address and data, which corrupt the memory if the model takes them
  task automatic idle(logic [4:0] after);
    drive(1'b1, 1'b1, 'x, 'x, after);
  endtask

  task automatic write(logic [3:0] address, logic [15:0] word, logic [4:0] after);
    drive(1'b0, 1'b0, address, word, after);
  endtask

  // D carries the inverse of the expected word, so a read that returns D fails
  task automatic read(logic [3:0] address, logic [15:0] word, logic [4:0] after);
    q_expected = word;
    drive(1'b0, 1'b1, address, ~word, after);
  endtask

  task automatic refused_write(logic [3:0] address, logic [15:0] word, logic [4:0] after);
    refusals++;
    drive(1'b0, 1'b0, address, word, after);
  endtask

  task automatic refused_read(logic [3:0] address, logic [4:0] after);
    refusals++;
    q_expected = 'x;
    drive(1'b0, 1'b1, address, 16'h0000, after);
  endtask

  // called after the drive of a read, for the edge that samples it
  task automatic expect_low_split(logic [15:0] expected);
    low_split_due[edges + 1] = 1'b1;
    low_split_q_due[edges + 1] = expected;
  endtask

  // en sampled low from the next edge for at least three edges
  task automatic sleep_fully(int low_edges);
    en_level = 1'b0;
    idle(DRAINING);
    idle(MAIN_ON);
    repeat (low_edges - 2) idle(ASLEEP);
  endtask

  task automatic wake_fully();
    en_level = 1'b1;
    idle(WEAK_ON);
    idle(MAIN_ON);
    idle(AWAKE);
  endtask

  // a distinct word for every row, with no bit the same in all rows
  function automatic logic [15:0] pattern(int row);
    logic [3:0] r;
    r = row;
    return {r, ~r, r ^ 4'b1010, r + 4'd3};
  endfunction

  function automatic logic [15:0] one_hot(int row);
    return 16'h0001 << row;
  endfunction

  task automatic write_all(bit inverse, bit hot);
    for (int row = 0; row < 16; row++)
      write(row, (hot ? one_hot(row) : pattern(row)) ^ {16{inverse}}, AWAKE);
  endtask

  task automatic read_all(bit inverse, bit hot);
    for (int row = 0; row < 16; row++)
      read(row, (hot ? one_hot(row) : pattern(row)) ^ {16{inverse}}, AWAKE);
  endtask

  // runaway guard
  initial begin
    repeat (EDGES - 2) @(posedge CLK);
    $fatal(1, "logic_tb: no end after %0d edges", EDGES - 2);
  end

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // reset with the clock running and en low
    phase = "reset";
    #1 RST_N = 1'b0;
    q_expected = '0;
    #(UNIT_DELAY + 1.0) compare_word(phase, "Q", Q, '0);
    compare_state(phase, ASLEEP);
    idle(ASLEEP);
    idle(ASLEEP);
    #3 RST_N = 1'b1;
    repeat (3) idle(ASLEEP);

    // wake-up edge by edge; Q keeps its reset value
    phase = "wake-up";
    wake_fully();
    write_all(1'b0, 1'b0);
    read_all(1'b0, 1'b0);
    write_all(1'b1, 1'b0);
    read_all(1'b1, 1'b0);

    // march c- on every bit, all zeros and all ones in every word
    phase = "march up w0";
    for (int row = 0; row < 16; row++) write(row, 16'h0000, AWAKE);
    phase = "march up r0 w1";
    for (int row = 0; row < 16; row++) begin
      read(row, 16'h0000, AWAKE);
      write(row, 16'hffff, AWAKE);
    end
    phase = "march up r1 w0";
    for (int row = 0; row < 16; row++) begin
      read(row, 16'hffff, AWAKE);
      write(row, 16'h0000, AWAKE);
    end
    phase = "march down r0 w1";
    for (int row = 15; row >= 0; row--) begin
      read(row, 16'h0000, AWAKE);
      write(row, 16'hffff, AWAKE);
    end
    phase = "march down r1 w0";
    for (int row = 15; row >= 0; row--) begin
      read(row, 16'hffff, AWAKE);
      write(row, 16'h0000, AWAKE);
    end
    phase = "march down r0";
    for (int row = 15; row >= 0; row--) read(row, 16'h0000, AWAKE);

    // accesses refused at the three edges of a wake-up
    phase = "refused at wake-up, read first";
    write_all(1'b0, 1'b0);
    read(5, pattern(5), AWAKE);
    sleep_fully(4);
    en_level = 1'b1;
    refused_read(5, WEAK_ON);
    refused_write(6, ~pattern(6), MAIN_ON);
    refused_write(7, ~pattern(7), AWAKE);
    read(6, pattern(6), AWAKE);
    read(7, pattern(7), AWAKE);
    read(9, pattern(9), AWAKE);
    sleep_fully(3);
    phase = "refused at wake-up, read last";
    en_level = 1'b1;
    refused_write(8, ~pattern(8), WEAK_ON);
    refused_write(9, ~pattern(9), MAIN_ON);
    refused_read(9, AWAKE);
    read(8, pattern(8), AWAKE);
    read(9, pattern(9), AWAKE);

    // sleep entered with a write, then a read, at the edge that samples en low
    phase = "write in flight at sleep entry";
    read(2, pattern(2), AWAKE);
    en_level = 1'b0;
    write(2, 16'h5a3c, DRAINING);
    refused_write(3, ~pattern(3), MAIN_ON);
    repeat (3) idle(ASLEEP);
    wake_fully();
    read(2, 16'h5a3c, AWAKE);
    read(3, pattern(3), AWAKE);
    phase = "read in flight at sleep entry";
    en_level = 1'b0;
    read(4, pattern(4), DRAINING);
    idle(MAIN_ON);
    repeat (4) idle(ASLEEP);
    wake_fully();
    read(1, pattern(1), AWAKE);
    phase = "read refused after sleep entry";
    en_level = 1'b0;
    idle(DRAINING);
    refused_read(1, MAIN_ON);
    idle(ASLEEP);
    wake_fully();
    read(4, pattern(4), AWAKE);

    // en low for one, two and three sampled edges; READY returns at the next high sample after one or
    // two, with the headers on, and after a full wake-up after three
    phase = "en low for one edge";
    read(0, pattern(0), AWAKE);
    en_level = 1'b0;
    idle(DRAINING);
    en_level = 1'b1;
    refused_write(10, ~pattern(10), AWAKE);
    read(10, pattern(10), AWAKE);
    phase = "en low for two edges";
    en_level = 1'b0;
    idle(DRAINING);
    idle(MAIN_ON);
    en_level = 1'b1;
    refused_write(11, ~pattern(11), AWAKE);
    read(11, pattern(11), AWAKE);
    phase = "en low for three edges";
    en_level = 1'b0;
    idle(DRAINING);
    idle(MAIN_ON);
    idle(ASLEEP);
    en_level = 1'b1;
    refused_write(12, ~pattern(12), WEAK_ON);
    refused_write(13, ~pattern(13), MAIN_ON);
    refused_write(14, ~pattern(14), AWAKE);
    read(12, pattern(12), AWAKE);
    read(13, pattern(13), AWAKE);
    read(14, pattern(14), AWAKE);

    // every word through a full sleep and wake-up, one-hot and inverse
    phase = "retention, one-hot";
    write_all(1'b0, 1'b1);
    read(15, one_hot(15), AWAKE);
    sleep_fully(6);
    wake_fully();
    read_all(1'b0, 1'b1);
    phase = "retention, inverse one-hot";
    write_all(1'b1, 1'b1);
    read(15, ~one_hot(15), AWAKE);
    sleep_fully(6);
    wake_fully();
    read_all(1'b1, 1'b1);

    // reset while awake, 1 ns after a read was accepted: Q clears at once, checked before the read would
    // have landed at 3.9 ns, and the read lands on the cleared latches; the memory is kept
    phase = "reset while awake";
    read(5, ~one_hot(5), AWAKE);
    q_expected = '0;
    drive(1'b0, 1'b1, 6, 16'h0000, ASLEEP);
    @(posedge CLK);
    #1 RST_N = 1'b0;
    #(UNIT_DELAY + 1.0) compare_word(phase, "Q at reset", Q, '0);
    compare_state(phase, ASLEEP);
    en_level = 1'b0;
    drive(1'b0, 1'b0, 7, 16'h0000, ASLEEP);
    idle(ASLEEP);
    #3 RST_N = 1'b1;
    repeat (2) idle(ASLEEP);
    wake_fully();
    read_all(1'b1, 1'b1);

    // the trim codes: every code reads on the budgets, and the second instance gives X below the offset
    phase = "trim codes";
    for (int code = 0; code < 4; code++) begin
      idle(AWAKE);
      TRIM = code;
      read(code, one_hot(code) ^ 16'hffff, AWAKE);
      expect_low_split(code == 0 ? ~one_hot(code) : 'x);
      read(code + 8, ~one_hot(code + 8), AWAKE);
      expect_low_split(code == 0 ? ~one_hot(code + 8) : 'x);
    end
    idle(AWAKE);
    TRIM = 2'b00;
    read(3, ~one_hot(3), AWAKE);
    expect_low_split(~one_hot(3));

    idle(AWAKE);
    idle(AWAKE);
    @(posedge CLK);
    #(SETTLE + 1.0);

    // the model counts every access it refuses
    phase = "end";
    checks += 2;
    if (dut.refused != refusals || low_split.refused != refusals) begin
      failures++;
      $display("%t end: the models refused %0d and %0d accesses, the bench %0d", $realtime, dut.refused,
               low_split.refused, refusals);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
