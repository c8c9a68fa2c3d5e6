// Memory fault kinds of the BIST bench

package fault_kinds;

  localparam logic [3:0] NO_FAULT             = 4'd0;
  localparam logic [3:0] STUCK_AT_ZERO        = 4'd1;
  localparam logic [3:0] STUCK_AT_ONE         = 4'd2;
  localparam logic [3:0] UP_TRANSITION        = 4'd3;
  localparam logic [3:0] DOWN_TRANSITION      = 4'd4;
  localparam logic [3:0] INVERSION_UP         = 4'd5;
  localparam logic [3:0] INVERSION_DOWN       = 4'd6;
  localparam logic [3:0] IDEMPOTENT_UP_ZERO   = 4'd7;
  localparam logic [3:0] IDEMPOTENT_UP_ONE    = 4'd8;
  localparam logic [3:0] IDEMPOTENT_DOWN_ZERO = 4'd9;
  localparam logic [3:0] IDEMPOTENT_DOWN_ONE  = 4'd10;

endpackage
