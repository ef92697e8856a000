`timescale 1ns / 1ps

module reset_tb;

  // the budgets of logic_tb; no read is made, so only the sequencer and the reset of Q matter here
  localparam real PERIOD = 15.0;
  localparam real LAUNCH = 2.0;
  localparam real CHECK = 7.5;
  localparam real VDD = 1.8;
  localparam real T_CLK_WL = 1.5;
  localparam real T_WL_SAE = 1.4;
  localparam real BL_SLOPE = 2.0;
  localparam real SA_OFFSET = 0.010;
  localparam real T_SAE_Q = 1.0;

  // {READY, SLEEP, HDR_WEAK_N, HDR_MAIN_N, DISCHARGE} of the sequencer's state table
  localparam logic [4:0] ASLEEP  = 5'b01111;
  localparam logic [4:0] WEAK_ON = 5'b01010;
  localparam logic [4:0] MAIN_ON = 5'b01000;
  localparam logic [4:0] AWAKE   = 5'b10000;

  logic        CLK = 1'b0;
  logic        EN = 1'b0;
  logic        CEN = 1'b1;
  logic        WEN = 1'b1;
  logic [3:0]  A = 4'h0;
  logic [15:0] D = 16'h0000;
  wire  [15:0] power_q, late_q;
  wire         power_ready, late_ready;

  // one reset is low from time zero, the other is unknown until it is asserted at 20 ns
  logic        power_reset_n = 1'b0;
  logic        late_reset_n;

  sram16x16 #(
    .VDD          (VDD),
    .T_CLK_WL     (T_CLK_WL),
    .T_WL_SAE_0   (T_WL_SAE),
    .T_WL_SAE_1   (T_WL_SAE),
    .T_WL_SAE_2   (T_WL_SAE),
    .T_WL_SAE_3   (T_WL_SAE),
    .BL_SLOPE     (BL_SLOPE),
    .SA_OFFSET    (SA_OFFSET),
    .T_SAE_Q_RISE (T_SAE_Q),
    .T_SAE_Q_FALL (T_SAE_Q)
  ) power_up (
    .CLK   (CLK),
    .CEN   (CEN),
    .WEN   (WEN),
    .A     (A),
    .D     (D),
    .Q     (power_q),
    .EN    (EN),
    .RST_N (power_reset_n),
    .READY (power_ready),
    .TRIM  (2'b00)
  );

  sram16x16 #(
    .VDD          (VDD),
    .T_CLK_WL     (T_CLK_WL),
    .T_WL_SAE_0   (T_WL_SAE),
    .T_WL_SAE_1   (T_WL_SAE),
    .T_WL_SAE_2   (T_WL_SAE),
    .T_WL_SAE_3   (T_WL_SAE),
    .BL_SLOPE     (BL_SLOPE),
    .SA_OFFSET    (SA_OFFSET),
    .T_SAE_Q_RISE (T_SAE_Q),
    .T_SAE_Q_FALL (T_SAE_Q)
  ) late (
    .CLK   (CLK),
    .CEN   (CEN),
    .WEN   (WEN),
    .A     (A),
    .D     (D),
    .Q     (late_q),
    .EN    (EN),
    .RST_N (late_reset_n),
    .READY (late_ready),
    .TRIM  (2'b00)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;

  // every bit of Q and every sequencer output counts once per sample
  task automatic inspect(string where, logic [15:0] q, logic [4:0] state, logic [4:0] expected);
    logic [20:0] seen;
    seen = {q, state};
    checks++;
    for (int bit_index = 0; bit_index < 21; bit_index++)
      if ($isunknown(seen[bit_index])) reset_unknowns++;
    if ($isunknown(seen)) begin
      $display("%t %s: unknown output, Q = %h, READY SLEEP HDR_WEAK_N HDR_MAIN_N DISCHARGE = %b", $realtime,
               where, q, state);
    end else if (seen !== {16'h0000, expected}) begin
      failures++;
      $display("%t %s: Q = %h, READY SLEEP HDR_WEAK_N HDR_MAIN_N DISCHARGE = %b, expected 0000 and %b",
               $realtime, where, q, state, expected);
    end
  endtask

  task automatic inspect_both(string where, logic [4:0] expected);
    inspect({"power-up reset, ", where}, power_q,
            {power_ready, power_up.sleep, power_up.header_weak_n, power_up.header_main_n, power_up.discharge},
            expected);
    inspect({"late reset, ", where}, late_q,
            {late_ready, late.sleep, late.header_weak_n, late.header_main_n, late.discharge}, expected);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // both resets held over two clock edges with en low
    #20 late_reset_n = 1'b0;
    #10 inspect_both("asserted", ASLEEP);

    // released mid-cycle with en low, then four edges asleep
    #15 power_reset_n = 1'b1;
    late_reset_n = 1'b1;
    #1 inspect_both("released", ASLEEP);
    repeat (4) begin
      @(posedge CLK);
      #(CHECK) inspect_both("asleep after release", ASLEEP);
    end

    // the first wake-up after reset; Q keeps its reset value
    @(posedge CLK);
    #(LAUNCH) EN = 1'b1;
    @(posedge CLK);
    #(CHECK) inspect_both("wake-up edge 1", WEAK_ON);
    @(posedge CLK);
    #(CHECK) inspect_both("wake-up edge 2", MAIN_ON);
    @(posedge CLK);
    #(CHECK) inspect_both("wake-up edge 3", AWAKE);
    @(posedge CLK);
    #(CHECK) inspect_both("awake", AWAKE);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
