// March C- self-test engine

module march_c (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] dout,
  output logic        ce,
  output logic        we,
  output logic [3:0]  addr,
  output logic [15:0] din,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_addr
);

  typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

  // Operation codes, write flag above the data bit
  localparam logic [1:0] READ_ZERO  = 2'b00;
  localparam logic [1:0] READ_ONE   = 2'b01;
  localparam logic [1:0] WRITE_ZERO = 2'b10;
  localparam logic [1:0] WRITE_ONE  = 2'b11;

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  state_t      state;
  logic        start_previous;
  logic [2:0]  element;
  logic        step;
  logic [3:0]  index;

  logic        issued_valid;
  logic        issued_value;
  logic [3:0]  issued_address;
  logic        taken_valid;
  logic        taken_value;
  logic [3:0]  taken_address;

  logic        descending;
  logic        two_steps;
  logic [1:0]  first_operation;
  logic [1:0]  second_operation;
  logic [1:0]  operation;
  logic        final_step;
  logic        mismatch;

  // Look up the element table
  always_comb begin
    descending       = 1'b0;
    two_steps        = 1'b1;
    first_operation  = READ_ZERO;
    second_operation = READ_ZERO;
    case (element)
      3'd0: begin two_steps = 1'b0; first_operation = WRITE_ZERO; end
      3'd1: begin first_operation = READ_ZERO; second_operation = WRITE_ONE;  end
      3'd2: begin first_operation = READ_ONE;  second_operation = WRITE_ZERO; end
      3'd3: begin descending = 1'b1; first_operation = READ_ZERO; second_operation = WRITE_ONE;  end
      3'd4: begin descending = 1'b1; first_operation = READ_ONE;  second_operation = WRITE_ZERO; end
      default: begin two_steps = 1'b0; first_operation = READ_ZERO; end
    endcase
  end

  assign operation  = step ? second_operation : first_operation;
  assign final_step = step || !two_steps;

  // Compare the word read two edges after its command left the registers
  assign mismatch = taken_valid && (dout != {16{taken_value}});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      start_previous <= 1'b0;
      element        <= 3'd0;
      step           <= 1'b0;
      index          <= 4'd0;
      ce             <= 1'b0;
      we             <= 1'b0;
      addr           <= 4'd0;
      din            <= 16'h0000;
      issued_valid   <= 1'b0;
      issued_value   <= 1'b0;
      issued_address <= 4'd0;
      taken_valid    <= 1'b0;
      taken_value    <= 1'b0;
      taken_address  <= 4'd0;
      done           <= 1'b0;
      fail           <= 1'b0;
      fail_addr      <= 4'd0;
    end else begin
      start_previous <= start;

      // Default to standby with no read in flight
      ce           <= 1'b0;
      we           <= 1'b0;
      issued_valid <= 1'b0;

      // Move the last read one stage on
      taken_valid   <= issued_valid;
      taken_value   <= issued_value;
      taken_address <= issued_address;

      // Keep the first failing address
      if (mismatch) begin
        fail <= 1'b1;
        if (!fail)
          fail_addr <= taken_address;
      end

      case (state)
        IDLE, FINISHED: begin
          // Begin a run on a rising start
          if (start && !start_previous) begin
            state     <= RUN;
            element   <= 3'd0;
            step      <= 1'b0;
            index     <= 4'd0;
            done      <= 1'b0;
            fail      <= 1'b0;
            fail_addr <= 4'd0;
          end
        end

        RUN: begin
          // Issue the current operation
          ce             <= 1'b1;
          we             <= operation[1];
          addr           <= index ^ {4{descending}};
          din            <= {16{operation[0]}};
          issued_valid   <= !operation[1];
          issued_value   <= operation[0];
          issued_address <= index ^ {4{descending}};

          // Advance step, address and element
          if (!final_step) begin
            step <= 1'b1;
          end else begin
            step <= 1'b0;
            index <= index + 4'd1;
            if (index == 4'd15) begin
              if (element == LAST_ELEMENT)
                state <= DRAIN;
              else
                element <= element + 3'd1;
            end
          end
        end

        DRAIN: begin
          // Finish once the last read is compared at this edge
          if (!issued_valid) begin
            state <= FINISHED;
            done  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
