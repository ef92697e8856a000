`timescale 1ns / 1ps

module wake_sequencer_tb;

  localparam real PERIOD = 50.0;
  localparam real LAUNCH = 2.0;
  localparam real CHECK = 25.0;

  logic CLK = 1'b0;
  logic EN = 1'b0;
  logic RST_N = 1'b1;
  logic READY, SLEEP, HDR_WEAK_N, HDR_MAIN_N, DISCHARGE;

  int failures = 0;
  int reset_unknowns = 0;
  int edges = 0;
  int gated_edges = 0;
  bit reset_seen = 1'b0;

  wake_sequencer dut (
    .CLK        (CLK),
    .EN         (EN),
    .RST_N      (RST_N),
    .READY      (READY),
    .SLEEP      (SLEEP),
    .HDR_WEAK_N (HDR_WEAK_N),
    .HDR_MAIN_N (HDR_MAIN_N),
    .DISCHARGE  (DISCHARGE)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  always @(posedge dut.gated_clock) gated_edges++;

  // reference, kept as header level and two flags rather than the design's state codes
  int  header_level = 0;
  bit  ready_model = 1'b0;
  bit  sleep_model = 1'b1;

  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      header_level <= 0;
      ready_model  <= 1'b0;
      sleep_model  <= 1'b1;
    end else if (EN) begin
      if (ready_model) begin
        ready_model <= 1'b1;
      end else if (header_level == 2) begin
        ready_model <= 1'b1;
        sleep_model <= 1'b0;
      end else begin
        header_level <= header_level + 1;
      end
    end else begin
      if (ready_model)       ready_model  <= 1'b0;
      else if (!sleep_model) sleep_model  <= 1'b1;
      else                   header_level <= 0;
    end
  end

  function automatic logic [4:0] expected();
    return {ready_model, sleep_model, header_level == 0, header_level < 2, header_level == 0};
  endfunction

  function automatic logic [4:0] outputs();
    return {READY, SLEEP, HDR_WEAK_N, HDR_MAIN_N, DISCHARGE};
  endfunction

  task automatic check(string where);
    logic [4:0] seen;
    seen = outputs();
    if ($isunknown(seen)) begin
      if (reset_seen) reset_unknowns++;
      $display("%0t %s: unknown output READY SLEEP WEAK_N MAIN_N DISCHARGE = %b", $time, where, seen);
    end
    if (seen !== expected()) begin
      failures++;
      $display("%0t %s: outputs %b, expected %b (READY SLEEP WEAK_N MAIN_N DISCHARGE)",
               $time, where, seen, expected());
    end
  endtask

  // every output is compared at every falling edge, half a period after the flops switch
  always @(negedge CLK) begin
    edges++;
    if (reset_seen) check($sformatf("edge %0d", edges));
  end

  // en changes just after a rising edge, as a synchronous source launches it
  task automatic drive_en(logic value, int count);
    @(posedge CLK);
    #(LAUNCH) EN = value;
    repeat (count - 1) @(posedge CLK);
  endtask

  task automatic expect_headers_on(int count, string where);
    repeat (count) begin
      @(negedge CLK);
      if (HDR_WEAK_N !== 1'b0 || HDR_MAIN_N !== 1'b0 || DISCHARGE !== 1'b0) begin
        failures++;
        $display("%0t %s: headers left on expected, WEAK_N MAIN_N DISCHARGE = %b%b%b",
                 $time, where, HDR_WEAK_N, HDR_MAIN_N, DISCHARGE);
      end
    end
  endtask

  task automatic expect_no_gated_clock(int count, string where);
    int edges_before;
    #(LAUNCH) edges_before = gated_edges;
    repeat (count) @(posedge CLK);
    #(CHECK);
    if (gated_edges != edges_before) begin
      failures++;
      $display("%0t %s: gated clock toggled %0d times while asleep", $time, where, gated_edges - edges_before);
    end
  endtask

  task automatic wake_fully(string where);
    drive_en(1'b1, 4);
    #(CHECK);
    if (READY !== 1'b1 || SLEEP !== 1'b0) begin
      failures++;
      $display("%0t %s: not awake after four edges", $time, where);
    end
  endtask

  task automatic glitch_en(int low_edges, string where);
    drive_en(1'b0, low_edges);
    if (low_edges < 3) begin
      fork
        expect_headers_on(low_edges + 2, where);
        drive_en(1'b1, 4);
      join
    end else begin
      drive_en(1'b1, 4);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // reset with the clock running and en low
    #(PERIOD * 1.3) RST_N = 1'b0;
    reset_seen = 1'b1;
    #(5.0) check("reset asserted");
    repeat (3) @(posedge CLK);
    #(PERIOD * 0.4) RST_N = 1'b1;
    #(5.0) check("reset released");

    expect_no_gated_clock(6, "asleep after reset");

    wake_fully("wake-up from reset");
    drive_en(1'b1, 4);

    drive_en(1'b0, 6);
    expect_no_gated_clock(5, "asleep after sleep entry");

    wake_fully("second wake-up");

    glitch_en(1, "en low for one edge");
    glitch_en(2, "en low for two edges");
    glitch_en(3, "en low for three edges");

    // en falls during a wake-up, after the weak and after the main stage
    drive_en(1'b0, 4);
    drive_en(1'b1, 1);
    drive_en(1'b0, 3);
    drive_en(1'b1, 2);
    drive_en(1'b0, 3);
    expect_no_gated_clock(4, "asleep after an aborted wake-up");

    // en rises and falls at once, then a reset lands while awake
    drive_en(1'b1, 1);
    drive_en(1'b0, 2);
    wake_fully("wake-up before reset");
    #(PERIOD * 0.6) RST_N = 1'b0;
    #(5.0) check("reset while awake");
    #(PERIOD * 2) RST_N = 1'b1;
    drive_en(1'b0, 2);
    expect_no_gated_clock(4, "asleep after the second reset");
    wake_fully("wake-up after the second reset");

    repeat (2) @(posedge CLK);
    #(CHECK + 1.0);
    $display("edges = %0d", edges);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0) $fatal(1, "wake_sequencer_tb failed");
    $finish;
  end

endmodule
