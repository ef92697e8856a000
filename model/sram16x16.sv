`timescale 1ns / 1ps

module sram16x16 #(
  // block figures at one corner, written by the model bench; zero leaves the model unusable
  parameter real VDD        = 0.0,  // V
  parameter real T_CLK_WL   = 0.0,  // ns, CLK at 50% to the wordline at 50%
  parameter real T_WL_SAE_0 = 0.0,  // ns, wordline to SAE at TRIM = 00
  parameter real T_WL_SAE_1 = 0.0,  // ns, TRIM = 01
  parameter real T_WL_SAE_2 = 0.0,  // ns, TRIM = 10
  parameter real T_WL_SAE_3 = 0.0,  // ns, TRIM = 11
  parameter real BL_SLOPE   = 0.0,  // V/ns, cell read current over bitline capacitance
  parameter real SA_OFFSET  = 0.0,  // V, sense amplifier input offset
  parameter real T_SAE_Q_RISE = 0.0,  // ns, SAE at 50% to a rising Q at 50%
  parameter real T_SAE_Q_FALL = 0.0   // ns, SAE at 50% to a falling Q at 50%
) (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic        EN,
  input  logic        RST_N,
  output logic        READY,
  input  logic [1:0]  TRIM
);

  logic [15:0] memory [16];
  logic        sleep, header_weak_n, header_main_n, discharge;
  logic        usable;

  // last access, for benches and waveforms
  real         t_wl_sae;
  real         split_at_sae;
  real         t_access;
  int          refused = 0;

  wake_sequencer sequencer (
    .CLK        (CLK),
    .EN         (EN),
    .RST_N      (RST_N),
    .READY      (READY),
    .SLEEP      (sleep),
    .HDR_WEAK_N (header_weak_n),
    .HDR_MAIN_N (header_main_n),
    .DISCHARGE  (discharge)
  );

  initial begin
    usable = VDD > 0.0 && T_CLK_WL > 0.0 && T_SAE_Q_RISE > 0.0 && T_SAE_Q_FALL > 0.0 && BL_SLOPE > 0.0 && SA_OFFSET >= 0.0
             && T_WL_SAE_0 > 0.0 && T_WL_SAE_1 > 0.0 && T_WL_SAE_2 > 0.0 && T_WL_SAE_3 > 0.0;
    if (!usable) $error("sram16x16: block figures missing, every read gives X");
  end

  function automatic real wl_to_sae(input logic [1:0] code);
    case (code)
      2'b00:   return T_WL_SAE_0;
      2'b01:   return T_WL_SAE_1;
      2'b10:   return T_WL_SAE_2;
      2'b11:   return T_WL_SAE_3;
      default: return -1.0;
    endcase
  endfunction

  // bitline split at SAE: cell current on the bitline capacitance, clipped at the rail
  function automatic real split(input real t_sense);
    real grown;
    grown = BL_SLOPE * t_sense;
    return grown < VDD ? grown : VDD;
  endfunction

  // reset clears Q at once and an unknown reset makes it unknown; an access in flight then lands on the
  // cleared latches. The level is also taken at time zero, because a reset held low from power-up has no
  // edge and would leave Q unknown.
  always begin
    if (RST_N !== 1'b1) Q <= RST_N === 1'b0 ? '0 : 'x;
    @(RST_N);
  end

  // READY is sampled as it was before the edge, because the sequencer's flops update after it
  always @(posedge CLK) begin
    if (RST_N === 1'b1 && CEN !== 1'b1) begin
      if (READY !== 1'b1) begin
        refused++;
        if (WEN !== 1'b0) Q <= 'x;
      end else if (CEN === 1'bx || WEN === 1'bx) begin
        corrupt(A);
        Q <= 'x;
      end else if (WEN === 1'b0) begin
        write(A, D);
      end else begin
        read(A, TRIM);
      end
    end
  end

  task automatic corrupt(input logic [3:0] address);
    if ($isunknown(address)) for (int row = 0; row < 16; row++) memory[row] = 'x;
    else memory[address] = 'x;
  endtask

  // the cell flips while the wordline is high; its new value is visible from WL onwards
  task automatic write(input logic [3:0] address, input logic [15:0] word);
    fork
      begin
        #(T_CLK_WL);
        if ($isunknown(address)) corrupt(address);
        else memory[address] = word;
      end
    join_none
  endtask

  task automatic read(input logic [3:0] address, input logic [1:0] code);
    real sense, margin;
    sense = wl_to_sae(code);
    margin = split(sense);
    t_wl_sae = sense;
    split_at_sae = margin;
    t_access = T_CLK_WL + sense + (T_SAE_Q_RISE > T_SAE_Q_FALL ? T_SAE_Q_RISE : T_SAE_Q_FALL);
    fork
      begin
        logic [15:0] word;
        #(T_CLK_WL + sense);
        if (!usable || sense <= 0.0 || margin < SA_OFFSET || $isunknown(address)) word = 'x;
        else word = memory[address];
        fork
          begin #(T_SAE_Q_RISE); settle(word, 1'b1, T_SAE_Q_RISE >= T_SAE_Q_FALL); end
          begin #(T_SAE_Q_FALL); settle(word, 1'b0, T_SAE_Q_FALL > T_SAE_Q_RISE); end
        join
      end
    join_none
  endtask

  // the bits that go to level take it; unknown bits turn unknown with the later of the two edges
  task automatic settle(input logic [15:0] word, input logic level, input bit later);
    if (RST_N !== 1'b1) Q <= RST_N === 1'b0 ? '0 : 'x;
    else for (int bit_index = 0; bit_index < 16; bit_index++)
      if (word[bit_index] === level || (later && word[bit_index] === 1'bx)) Q[bit_index] <= word[bit_index];
  endtask

endmodule
