`timescale 1ns / 1ps

module model_tb;

  logic        CLK, CEN, WEN, EN, RST_N;
  logic [3:0]  A;
  logic [15:0] D;
  logic [1:0]  TRIM;
  logic [15:0] Q;
  logic        READY;

  sram16x16 #(
`include "model_parameters.svh"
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

  // every change of Q, for the bench's access times
  always @(Q) $display("q %0.4f %h", $realtime, Q);

  initial begin
`include "model_stimulus.svh"
    $display("refused %0d", dut.refused);
    $finish;
  end

endmodule
