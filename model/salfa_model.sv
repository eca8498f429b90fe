// ------------------------------------------------------------------------------
// salfa_model.sv  real-number model of the SALFA converter
// ------------------------------------------------------------------------------
`timescale 1ps/1fs

module salfa_model (
  input  real        vin,
  input  wire        clk,
  input  wire        test_en,
  input  wire        tck,
  output logic [4:0] dout,
  output logic [4:0] q,
  output logic       valid
);

  localparam int  NCOMP  = 31;
  localparam real LSB    = 12.5e-3;
  localparam real HALFFS = 0.2;

  // ---------------------------------------------------------------- parameters

  real th [1:NCOMP];
  real gain         = 1.0;
  real compression  = 0.0;   // shortfall of H(x) below gain*x at x = 200 mV, a fraction
  real bw_ghz       = 0.0;   // 0: unlimited
  real aperture_ps  = 0.0;
  real droop_per_ns = 0.0;

  real tau_ps;
  real th_held [1:NCOMP];

  function automatic real transfer(input real x);
    return gain * x * (1.0 - compression * (x / HALFFS) * (x / HALFFS));
  endfunction

  task automatic load_params;
    string path, line, name, rest;
    real   value;
    int    fd, n, k, lineno;

    for (k = 1; k <= NCOMP; k++)
      th[k] = (k - 16) * LSB;

    if ($value$plusargs("salfa_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0)
        $fatal(1, "salfa_model: cannot open %s", path);
      lineno = 0;
      while ($fgets(line, fd)) begin
        lineno++;
        name = "";
        rest = "";
        n = $sscanf(line, "%s %f %s", name, value, rest);
        if (n <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
          continue;
        if (n < 2 || (n == 3 && rest.substr(0, 0) != "#"))
          $fatal(1, "salfa_model: %s:%0d: garbled line for %s", path, lineno, name);
        if ($sscanf(name, "th%d", k) == 1 && name == $sformatf("th%0d", k) && k >= 1 && k <= NCOMP)
          th[k] = value;
        else if (name == "gain")         gain         = value;
        else if (name == "compression")  compression  = value;
        else if (name == "bw_ghz")       bw_ghz       = value;
        else if (name == "aperture_ps")  aperture_ps  = value;
        else if (name == "droop_per_ns") droop_per_ns = value;
        else
          $fatal(1, "salfa_model: %s:%0d: unknown parameter %s", path, lineno, name);
      end
      $fclose(fd);
    end

    if (gain <= 0.0 || bw_ghz < 0.0 || aperture_ps < 0.0 || droop_per_ns < 0.0)
      $fatal(1, "salfa_model: gain must be positive, bandwidth, aperture delay and droop not negative");

    tau_ps = (bw_ghz > 0.0) ? 1.0e3 / (2.0 * 3.141592653589793 * bw_ghz) : 0.0;
    for (k = 1; k <= NCOMP; k++)
      th_held[k] = transfer(th[k]);
  endtask

  // ---------------------------------------------------------------- track and hold
  // The hold capacitor follows H(vin) through one pole while tracking and
  // decays by the droop rate while holding. The input is taken as constant
  // between its events, so the state is advanced exactly at each event.

  real    v_hold   = 0.0;
  real    vin_last = 0.0;
  real    t_last   = 0.0;
  logic   tracking = 1'b1;
  logic   ready    = 1'b0;

  task automatic advance;
    real dt, target;
    dt = $realtime - t_last;
    if (tracking) begin
      target = transfer(vin_last);
      v_hold = (tau_ps > 0.0) ? target + (v_hold - target) * $exp(-dt / tau_ps) : target;
    end else begin
      v_hold = v_hold * $exp(-dt * droop_per_ns * 1.0e-3);
    end
    t_last = $realtime;
  endtask

  initial begin
    load_params();
    vin_last = vin;
    v_hold   = transfer(vin);
    ready    = 1'b1;
  end

  always @(vin) if (ready) begin
    advance();
    vin_last = vin;
  end

  // sampling instant: the falling edge plus the aperture delay
  always @(negedge clk) begin
    #(aperture_ps);
    advance();
    tracking = 1'b0;
  end

  // ---------------------------------------------------------------- comparators
  // Each comparator latches on the rising edge, before the T/H returns to track.

  logic [NCOMP:1] t_latched = '0;

  // ---------------------------------------------------------------- encoder

  // One-hot gates with three-input bubble correction, then the Gray ROM as
  // a wired OR of every gate that is on.
  function automatic logic [4:0] encode(input logic [NCOMP:1] t);
    logic [NCOMP+1:0] t_ext;
    logic             hot;
    logic [4:0]       word;
    t_ext = {1'b0, t, 1'b1};
    word  = '0;
    for (int k = 0; k <= NCOMP; k++) begin
      hot = (k == 0) ? !t_ext[1] : t_ext[k-1] && t_ext[k] && !t_ext[k+1];
      if (hot)
        word = word | (5'(k) ^ (5'(k) >> 1));
    end
    return word;
  endfunction

  // ---------------------------------------------------------------- output register

  logic [4:0] dout_reg = '0;

  always @(posedge clk) begin
    advance();
    dout_reg <= encode(t_latched);
    for (int k = 1; k <= NCOMP; k++)
      t_latched[k] <= v_hold > th_held[k];
    tracking = 1'b1;
  end

  assign dout = dout_reg;

  // ---------------------------------------------------------------- capture

  logic       tck_sync1  = 1'b0;
  logic       tck_sync2  = 1'b0;
  logic       tck_prev   = 1'b0;
  logic [4:0] held       = '0;
  logic       valid_held = 1'b0;
  logic       load;

  assign load = tck_sync2 && !tck_prev;

  always @(posedge clk) begin
    tck_sync1 <= tck;
    tck_sync2 <= tck_sync1;
    tck_prev  <= tck_sync2;
    if (test_en && load)
      held <= dout_reg;
  end

  always @(posedge clk or negedge test_en) begin
    if (!test_en)
      valid_held <= 1'b0;
    else if (load)
      valid_held <= 1'b1;
  end

  assign q     = test_en ? held : 5'b0;
  assign valid = test_en ? valid_held : 1'b0;

endmodule
