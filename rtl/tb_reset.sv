// ------------------------------------------------------------------------------
// tb_reset.sv  TDO known from reset, inputs unknown during it
// ------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_reset;

  localparam int TCK_PERIOD = 8000;
  localparam int DUMP_BITS  = 32 * 16 + 32;

  logic       tck     = 1'b0;
  logic       trst_n  = 1'bx;
  logic       test_en = 1'bx;
  logic       tdump   = 1'bx;
  logic [4:0] q       = 5'bx;
  logic       valid   = 1'bx;
  logic       tdo;

  salfa_test dut (
    .tck(tck), .trst_n(trst_n), .test_en(test_en), .tdump(tdump),
    .q(q), .valid(valid), .tdo(tdo)
  );

  always #(TCK_PERIOD / 2) tck = ~tck;

  // TDO is read on every TCK edge from the first one in reset
  int unknown_outputs = 0;
  int failures        = 0;
  int samples         = 0;
  int ones            = 0;

  always @(tck) begin
    samples++;
    if (tdo !== 1'b0 && tdo !== 1'b1)
      unknown_outputs++;
    ones += (tdo === 1'b1);
  end

  // TRST_N goes from unknown to low, as a power-up reset does
  initial begin
    #(1);
    trst_n = 1'b0;
    #(1);
    if (tdo !== 1'b0 && tdo !== 1'b1)
      unknown_outputs++;

    // reset with every other input unknown
    repeat (10) @(negedge tck);
    test_en = 1'b0;
    tdump   = 1'b0;
    valid   = 1'b0;
    @(negedge tck);
    trst_n  = 1'b1;

    // an unknown word while valid is low is never counted
    repeat (10) @(negedge tck);
    test_en = 1'b1;
    repeat (10) @(negedge tck);

    // a whole dump: the 32 zero counts, then 32 ones of the map
    tdump = 1'b1;
    repeat (DUMP_BITS + 4) @(negedge tck);
    tdump = 1'b0;
    repeat (4) @(negedge tck);

    if (ones != 2 * 32) begin
      failures++;
      $display("FAIL %0d TDO edges high, expected 64 (the map of codes counted zero)", ones);
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
