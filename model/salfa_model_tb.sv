// ------------------------------------------------------------------------------
// salfa_model_tb.sv  coherent sine through the model, codes to a file
// ------------------------------------------------------------------------------
`timescale 1ps/1fs

module salfa_model_tb;

  localparam real PERIOD_PS = 500.0;
  localparam real AMP       = 0.17825;
  localparam int  NWARM     = 6;
  localparam int  NSAMP     = 64;
  localparam real STEP_PS   = 0.5;
  localparam real PI        = 3.141592653589793;

  real        vin = 0.0;
  logic       clk = 1'b1;
  wire  [4:0] dout, q;
  wire        valid;

  salfa_model dut (
    .vin(vin), .clk(clk), .test_en(1'b0), .tck(1'b0),
    .dout(dout), .q(q), .valid(valid)
  );

  // ---------------------------------------------------------------- stimulus
  // As benches/adc.sp: the sine crosses zero rising at the first counted
  // falling edge plus tap_ps, the typical aperture delay.

  real    tap_ps;
  real    t_first;
  real    fin_rel;
  int     signal_bin;
  string  codes_path;
  integer fd;

  initial begin
    if (!$value$plusargs("tap_ps=%f", tap_ps))
      $fatal(1, "salfa_model_tb: +tap_ps= is required");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "salfa_model_tb: +codes= is required");
    if (!$value$plusargs("signal_bin=%d", signal_bin))
      signal_bin = 31;
    fin_rel = signal_bin / 64.0;
    fd = $fopen(codes_path, "w");
    if (fd == 0)
      $fatal(1, "salfa_model_tb: cannot write %s", codes_path);
    t_first = 4.0 * PERIOD_PS + NWARM * PERIOD_PS;
  end

  // The input is held for STEP_PS at its value in the middle of the step,
  // so that the steps delay it by nothing on average.
  initial begin
    #1;
    forever begin
      vin = AMP * $sin(2.0 * PI * fin_rel / PERIOD_PS * ($realtime + STEP_PS / 2 - t_first - tap_ps));
      #(STEP_PS);
    end
  end

  // ---------------------------------------------------------------- clock

  initial begin
    #(4.0 * PERIOD_PS);
    forever begin
      clk = 1'b0;
      #(PERIOD_PS / 2);
      clk = 1'b1;
      #(PERIOD_PS / 2);
    end
  end

  // ---------------------------------------------------------------- codes
  // Sample n, taken at falling edge NWARM + n, is on dout from the rising
  // edge 1.5 periods later, so it is read at falling edge NWARM + n + 2.

  int edge_count = 0;

  always @(negedge clk) begin
    if (edge_count >= NWARM + 2 && edge_count < NWARM + 2 + NSAMP)
      $fdisplay(fd, "%b", dout);
    if (edge_count == NWARM + 2 + NSAMP) begin
      $fclose(fd);
      $finish;
    end
    edge_count++;
  end

endmodule
