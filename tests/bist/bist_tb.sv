// March C- engine bench

`timescale 1ns / 1ps

module bist_tb;
  import fault_kinds::*;

  localparam integer COMMANDS = 160;
  localparam integer OUTPUT_BITS = 28;

  reg         clk = 1'b0;
  reg         rst_n = 1'b0;
  reg         start = 1'b0;
  wire [15:0] dout;
  wire        ce;
  wire        we;
  wire [3:0]  addr;
  wire [15:0] din;
  wire        done;
  wire        fail;
  wire [3:0]  fail_addr;

  reg [3:0] fault_kind = NO_FAULT;
  reg [3:0] victim_address = 4'd0;
  reg [3:0] victim_bit = 4'd0;
  reg [3:0] aggressor_address = 4'd0;
  reg [3:0] aggressor_bit = 4'd0;

  integer errors = 0;
  integer unknown_outputs = 0;

  reg       expected_we [0:COMMANDS-1];
  reg [3:0] expected_address [0:COMMANDS-1];
  reg       expected_value [0:COMMANDS-1];
  integer   reference_length;

  always #5 clk = ~clk;

  march_c engine (
    .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
    .ce(ce), .we(we), .addr(addr), .din(din),
    .done(done), .fail(fail), .fail_addr(fail_addr)
  );

  faulty_sram memory (
    .clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout),
    .fault_kind(fault_kind), .victim_address(victim_address), .victim_bit(victim_bit),
    .aggressor_address(aggressor_address), .aggressor_bit(aggressor_bit)
  );

  // Time every change of dout from the edge that started its read
  realtime last_edge = 0.0;
  integer dout_changes = 0;
  integer late_or_early = 0;

  always @(posedge clk) last_edge = $realtime;

  always @(dout) begin
    dout_changes = dout_changes + 1;
    if ($realtime - last_edge < 3.599 || $realtime - last_edge > 3.601)
      late_or_early = late_or_early + 1;
  end

  // Stop a run that hangs
  initial begin
    #1000000;
    $display("bench timed out");
    $finish;
  end

  task automatic push(input reg write, input integer address, input reg value);
    expected_we[reference_length] = write;
    expected_address[reference_length] = address[3:0];
    expected_value[reference_length] = value;
    reference_length = reference_length + 1;
  endtask

  // Build the March C- command stream
  task automatic build_reference;
    integer address;
    reference_length = 0;
    for (address = 0; address < 16; address = address + 1)
      push(1'b1, address, 1'b0);
    for (address = 0; address < 16; address = address + 1) begin
      push(1'b0, address, 1'b0);
      push(1'b1, address, 1'b1);
    end
    for (address = 0; address < 16; address = address + 1) begin
      push(1'b0, address, 1'b1);
      push(1'b1, address, 1'b0);
    end
    for (address = 15; address >= 0; address = address - 1) begin
      push(1'b0, address, 1'b0);
      push(1'b1, address, 1'b1);
    end
    for (address = 15; address >= 0; address = address - 1) begin
      push(1'b0, address, 1'b1);
      push(1'b1, address, 1'b0);
    end
    for (address = 0; address < 16; address = address + 1)
      push(1'b0, address, 1'b0);
  endtask

  function automatic integer unknown_bits;
    reg [OUTPUT_BITS-1:0] outputs;
    integer bit_index;
    outputs = {ce, we, addr, din, done, fail, fail_addr};
    unknown_bits = 0;
    for (bit_index = 0; bit_index < OUTPUT_BITS; bit_index = bit_index + 1)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        unknown_bits = unknown_bits + 1;
  endfunction

  // Count unknown outputs and check the reset values
  task automatic check_reset(input [8*64:1] label);
    integer unknown;
    integer wrong;
    unknown = unknown_bits();
    wrong = ({ce, we, addr, din, done, fail, fail_addr} !== {OUTPUT_BITS{1'b0}});
    unknown_outputs = unknown_outputs + unknown;
    errors = errors + wrong;
    $display("reset %0s: unknown bits %0d, %0s", label, unknown, wrong ? "outputs not at reset values" : "outputs at reset values");
  endtask

  // Compare one cycle of the command stream with the reference
  task automatic check_command(input integer position, inout integer mismatches);
    integer mismatches_before;
    mismatches_before = mismatches;
    if (position < 0 || position >= reference_length) begin
      if (ce !== 1'b0) mismatches = mismatches + 1;
    end else begin
      if (ce !== 1'b1) mismatches = mismatches + 1;
      if (we !== expected_we[position]) mismatches = mismatches + 1;
      if (addr !== expected_address[position]) mismatches = mismatches + 1;
      if (expected_we[position] && din !== {16{expected_value[position]}}) mismatches = mismatches + 1;
    end
    if (mismatches > mismatches_before && mismatches_before < 4)
      $display("  command %0d: ce %b we %b addr %0d din %h, reference we %b addr %0d value %b",
               position, ce, we, addr, din,
               (position >= 0 && position < reference_length) ? expected_we[position] : 1'b0,
               (position >= 0 && position < reference_length) ? expected_address[position] : 4'd0,
               (position >= 0 && position < reference_length) ? expected_value[position] : 1'b0);
  endtask

  // Run March C- and check the stream, done, fail and the first failing address
  task automatic run_march(input [8*64:1] label, input reg expect_fail, input [3:0] expected_fail_address);
    integer position;
    integer mismatches;
    integer wrong;
    integer early_done;
    integer false_fail;
    mismatches = 0;
    early_done = 0;
    false_fail = 0;
    wrong = 0;
    $display("test %0s: running", label);

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    check_command(-1, mismatches);

    for (position = 0; position <= COMMANDS; position = position + 1) begin
      @(negedge clk);
      check_command(position, mismatches);
      if (done !== 1'b0) early_done = early_done + 1;
      if (!expect_fail && fail !== 1'b0) false_fail = false_fail + 1;
    end

    // Expect done two edges after the last read left the engine
    @(negedge clk);
    check_command(COMMANDS + 1, mismatches);
    if (done !== 1'b1) wrong = wrong + 1;
    if (fail !== expect_fail) wrong = wrong + 1;
    if (expect_fail && fail_addr !== expected_fail_address) wrong = wrong + 1;
    if (!expect_fail && fail_addr !== 4'd0) wrong = wrong + 1;

    // Hold done with the engine idle
    @(negedge clk);
    check_command(COMMANDS + 2, mismatches);
    if (done !== 1'b1) wrong = wrong + 1;

    errors = errors + mismatches + early_done + false_fail + wrong;
    $display("test %0s: done %b fail %b fail_addr %0d (expected fail %b at %0d), command mismatches %0d, early done %0d, false fail %0d, %0s",
             label, done, fail, fail_addr, expect_fail, expected_fail_address, mismatches, early_done, false_fail,
             (mismatches + early_done + false_fail + wrong) == 0 ? "pass" : "FAIL");
  endtask

  task automatic inject(input [3:0] kind, input [3:0] victim, input [3:0] victim_position,
                        input [3:0] aggressor, input [3:0] aggressor_position);
    @(negedge clk);
    fault_kind = kind;
    victim_address = victim;
    victim_bit = victim_position;
    aggressor_address = aggressor;
    aggressor_bit = aggressor_position;
  endtask

  initial begin
    build_reference();
    $display("reference stream: %0d commands", reference_length);
    if (reference_length != COMMANDS) errors = errors + 1;

    // Reset at power-up
    repeat (2) @(negedge clk);
    check_reset("at power-up, held");
    rst_n = 1'b1;
    @(negedge clk);
    check_reset("at power-up, one clock after release");

    // Run on a good memory
    run_march("good memory", 1'b0, 4'd0);

    // Run on each memory fault
    inject(STUCK_AT_ZERO, 4'd5, 4'd3, 4'd0, 4'd0);
    run_march("stuck-at-0 at 5 bit 3", 1'b1, 4'd5);
    inject(STUCK_AT_ONE, 4'd12, 4'd0, 4'd0, 4'd0);
    run_march("stuck-at-1 at 12 bit 0", 1'b1, 4'd12);
    inject(UP_TRANSITION, 4'd9, 4'd15, 4'd0, 4'd0);
    run_march("up transition at 9 bit 15", 1'b1, 4'd9);
    inject(DOWN_TRANSITION, 4'd2, 4'd7, 4'd0, 4'd0);
    run_march("down transition at 2 bit 7", 1'b1, 4'd2);
    inject(INVERSION_UP, 4'd10, 4'd4, 4'd3, 4'd11);
    run_march("inversion on rise, 3 below 10", 1'b1, 4'd10);
    inject(INVERSION_UP, 4'd6, 4'd9, 4'd13, 4'd2);
    run_march("inversion on rise, 13 above 6", 1'b1, 4'd6);
    inject(INVERSION_DOWN, 4'd15, 4'd1, 4'd0, 4'd1);
    run_march("inversion on fall, 0 below 15", 1'b1, 4'd15);
    inject(INVERSION_DOWN, 4'd1, 4'd12, 4'd14, 4'd5);
    run_march("inversion on fall, 14 above 1", 1'b1, 4'd1);
    inject(IDEMPOTENT_UP_ZERO, 4'd14, 4'd6, 4'd1, 4'd8);
    run_march("idempotent rise to 0, 1 below 14", 1'b1, 4'd14);
    inject(IDEMPOTENT_UP_ONE, 4'd7, 4'd10, 4'd8, 4'd10);
    run_march("idempotent rise to 1, 8 above 7", 1'b1, 4'd7);
    inject(IDEMPOTENT_DOWN_ZERO, 4'd9, 4'd13, 4'd4, 4'd0);
    run_march("idempotent fall to 0, 4 below 9", 1'b1, 4'd9);
    inject(IDEMPOTENT_DOWN_ONE, 4'd4, 4'd2, 4'd11, 4'd14);
    run_march("idempotent fall to 1, 11 above 4", 1'b1, 4'd4);

    // Reset in the middle of a run that has already failed
    inject(STUCK_AT_ONE, 4'd2, 4'd8, 4'd0, 4'd0);
    $display("test reset in the middle of a run: running");
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (100) @(negedge clk);
    if (fail !== 1'b1) begin
      errors = errors + 1;
      $display("  fail not raised before the reset");
    end
    // Drop reset between edges, so that only an asynchronous reset clears at once
    @(posedge clk) #3 rst_n = 1'b0;
    #1 check_reset("in the middle of a run, 1 ns after it falls");
    repeat (2) @(negedge clk);
    check_reset("in the middle of a run, held");
    rst_n = 1'b1;
    @(negedge clk);
    check_reset("in the middle of a run, one clock after release");
    inject(NO_FAULT, 4'd0, 4'd0, 4'd0, 4'd0);
    run_march("good memory after a reset in a run", 1'b0, 4'd0);

    // Reset at the start of a run
    $display("test reset at start: running");
    @(negedge clk);
    start = 1'b1;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    check_reset("at start, held");
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    check_reset("at start, one clock after release");
    repeat (3) @(negedge clk);
    if (ce !== 1'b0 || done !== 1'b0) begin
      errors = errors + 1;
      $display("  engine left idle after a start taken away by reset");
    end
    run_march("good memory after a reset at start", 1'b0, 4'd0);

    $display("model read access: %0d changes of dout, %0d not 3.6 ns after their edge", dout_changes, late_or_early);
    if (dout_changes == 0) errors = errors + 1;
    errors = errors + late_or_early;

    $display("summary errors %0d", errors);
    $display("summary unknown_outputs %0d", unknown_outputs);
    $display("bench finished");
    $finish;
  end

endmodule
