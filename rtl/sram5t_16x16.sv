// sram5t_16x16 behavioural model

`timescale 1ns / 1ps

// The analog pins are kept as inout wires so that the model drops into the
// macro's place in a netlist, and the model ignores them.
module sram5t_16x16 #(
  // Read bench, extracted array, ss at 1.14 V and 85 C gave 3.59 ns
  parameter real ACCESS_NS = 3.6
) (
  input  wire        clk,
  input  wire        ce,
  input  wire        we,
  input  wire [3:0]  addr,
  input  wire [15:0] din,
  output reg  [15:0] dout,
  inout  wire        vref,
  inout  wire        vdda,
  inout  wire        vdd,
  inout  wire        vss
);

  reg [15:0] words [0:15];

  // Power up with cells and output latches in no defined state
  integer index;
  initial begin
    dout = 16'hxxxx;
    for (index = 0; index < 16; index = index + 1)
      words[index] = 16'hxxxx;
  end

  wire known = (ce === 1'b0) || (ce === 1'b1 && (we === 1'b0 || we === 1'b1) && ^addr !== 1'bx);
  wire might_read = ce !== 1'b0 && we !== 1'b1;
  wire might_write = ce !== 1'b0 && we !== 1'b0;

  always @(posedge clk) begin
    if (known) begin
      if (ce && we) begin
        // Store the word, leaving dout held
        words[addr] <= din;
      end else if (ce) begin
        // Read after the access time
        dout <= #(ACCESS_NS) words[addr];
      end
    end else begin
      // Corrupt what an unknown control could have touched
      if (might_read)
        dout <= #(ACCESS_NS) 16'hxxxx;
      if (might_write && ^addr !== 1'bx)
        words[addr] <= 16'hxxxx;
      else if (might_write)
        for (index = 0; index < 16; index = index + 1)
          words[index] <= 16'hxxxx;
    end
  end

endmodule
