// ------------------------------------------------------------------------------
// model_check_tb.sv  DC sweep, latency and capture of the model
// ------------------------------------------------------------------------------
`timescale 1ps/1fs

module model_check_tb;

  localparam real PERIOD_PS = 500.0;
  localparam real LSB       = 12.5e-3;

  real        vin     = 0.0;
  logic       clk     = 1'b1;
  logic       test_en = 1'b0;
  logic       tck     = 1'b0;
  wire  [4:0] dout, q;
  wire        valid;

  salfa_model dut (.*);

  initial begin
    #(2.0 * PERIOD_PS);
    forever begin
      clk = 1'b0;
      #(PERIOD_PS / 2);
      clk = 1'b1;
      #(PERIOD_PS / 2);
    end
  end

  real t_sample, t_change;
  int  i;

  initial begin
    // ---- DC sweep, 0.1 LSB steps, four periods a level
    for (i = -175; i <= 175; i++) begin
      vin = i * 0.1 * LSB + 0.01 * LSB;
      repeat (4) @(negedge clk);
      $display("sweep %.6f %b", vin, dout);
    end

    // ---- latency: a level applied just before falling edge E reaches dout
    vin = -12.5 * LSB;
    repeat (4) @(negedge clk);
    #(PERIOD_PS / 4);
    vin = 4.5 * LSB;
    @(negedge clk);
    t_sample = $realtime;
    @(dout);
    t_change = $realtime;
    $display("latency_ps %.3f", t_change - t_sample);

    // ---- capture: q and valid stay 0 while test_en is low
    repeat (4) @(negedge clk);
    $display("idle %b %b", q, valid);
    test_en = 1'b1;
    repeat (3) @(negedge clk);
    $display("enabled %b %b", q, valid);
    tck = 1'b1;
    repeat (6) @(negedge clk);
    $display("loaded %b %b", q, valid);
    vin = -4.5 * LSB;
    repeat (6) @(negedge clk);
    $display("held %b %b", q, valid);
    tck = 1'b0;
    repeat (6) @(negedge clk);
    tck = 1'b1;
    repeat (6) @(negedge clk);
    $display("reloaded %b %b", q, valid);
    test_en = 1'b0;
    #1;
    $display("disabled %b %b", q, valid);
    test_en = 1'b1;
    #1;
    $display("reenabled %b %b", q, valid);
    $finish;
  end

endmodule
