// Macro model with injected cell faults

`timescale 1ns / 1ps

module faulty_sram
  import fault_kinds::*;
(
  input  wire        clk,
  input  wire        ce,
  input  wire        we,
  input  wire [3:0]  addr,
  input  wire [15:0] din,
  output wire [15:0] dout,
  input  wire [3:0]  fault_kind,
  input  wire [3:0]  victim_address,
  input  wire [3:0]  victim_bit,
  input  wire [3:0]  aggressor_address,
  input  wire [3:0]  aggressor_bit
);

  sram5t_16x16 macro (
    .clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout),
    .vref(), .vdda(), .vdd(), .vss()
  );

  reg        written;
  reg [3:0]  written_address;
  reg [15:0] old_word;
  reg [15:0] new_word;
  reg [15:0] victim_word;
  reg        rose;
  reg        fell;

  // Note each write and the word it replaces
  always @(posedge clk) begin
    written = ce === 1'b1 && we === 1'b1;
    written_address = addr;
    old_word = macro.words[addr];
  end

  // Apply the fault once the model has stored the word
  always @(negedge clk) begin
    victim_word = macro.words[victim_address];

    if (written && written_address == victim_address) begin
      new_word = macro.words[victim_address];
      if (fault_kind == UP_TRANSITION && old_word[victim_bit] === 1'b0 && new_word[victim_bit] === 1'b1)
        victim_word[victim_bit] = 1'b0;
      if (fault_kind == DOWN_TRANSITION && old_word[victim_bit] === 1'b1 && new_word[victim_bit] === 1'b0)
        victim_word[victim_bit] = 1'b1;
    end

    if (written && written_address == aggressor_address) begin
      new_word = macro.words[aggressor_address];
      rose = old_word[aggressor_bit] === 1'b0 && new_word[aggressor_bit] === 1'b1;
      fell = old_word[aggressor_bit] === 1'b1 && new_word[aggressor_bit] === 1'b0;
      case (fault_kind)
        INVERSION_UP:         if (rose) victim_word[victim_bit] = ~victim_word[victim_bit];
        INVERSION_DOWN:       if (fell) victim_word[victim_bit] = ~victim_word[victim_bit];
        IDEMPOTENT_UP_ZERO:   if (rose) victim_word[victim_bit] = 1'b0;
        IDEMPOTENT_UP_ONE:    if (rose) victim_word[victim_bit] = 1'b1;
        IDEMPOTENT_DOWN_ZERO: if (fell) victim_word[victim_bit] = 1'b0;
        IDEMPOTENT_DOWN_ONE:  if (fell) victim_word[victim_bit] = 1'b1;
        default: ;
      endcase
    end

    if (fault_kind == STUCK_AT_ZERO)
      victim_word[victim_bit] = 1'b0;
    if (fault_kind == STUCK_AT_ONE)
      victim_word[victim_bit] = 1'b1;

    if (fault_kind != NO_FAULT)
      macro.words[victim_address] = victim_word;
    written = 1'b0;
  end

endmodule
