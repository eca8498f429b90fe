// ------------------------------------------------------------------------------
// tb_salfa_test.sv  test logic around the converter model, self-checking
// ------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_salfa_test;

  localparam int  CODES      = 32;
  localparam int  DUMP_BITS  = CODES * 16 + CODES;
  localparam real LSB        = 12.5e-3;
  localparam int  CLK_PERIOD = 500;
  localparam int  TCK_PERIOD = 8000;
  localparam int  TCK_OFFSET = 137;
  localparam int  SATURATE   = 65535;

  real        vin = -0.3;
  logic       clk = 1'b0;
  logic       tck = 1'b0;
  logic       test_en = 1'b0;
  logic       tdump = 1'b0;
  logic       trst_n = 1'b0;
  logic [4:0] dout, q;
  logic       valid;
  logic       tdo;

  salfa_model model (
    .vin(vin), .clk(clk), .test_en(test_en), .tck(tck),
    .dout(dout), .q(q), .valid(valid)
  );

  salfa_test dut (
    .tck(tck), .trst_n(trst_n), .test_en(test_en), .tdump(tdump),
    .q(q), .valid(valid), .tdo(tdo)
  );

  // clocks
  // TCK edges lie 137 ps off the CLK grid, so the bench never races the
  // capture's synchroniser.
  always #(CLK_PERIOD / 2) clk = ~clk;

  initial begin
    #(TCK_OFFSET);
    forever #(TCK_PERIOD / 2) tck = ~tck;
  end

  // ---------------------------------------------------------------- scoreboard
  // The bench reads the same held word and valid bit on every TCK rising
  // edge and keeps its own saturating counts.

  typedef logic [CODES-1:0][15:0] counts_t;

  int  expected [CODES];
  int  failures = 0;
  int  checks   = 0;
  bit  dumping  = 1'b0;

  function automatic int gray_to_binary(input logic [4:0] gray);
    int value = 0;
    for (int b = 4; b >= 0; b--)
      value = value | (((value >> (b + 1)) ^ gray[b]) & 1) << b;
    return value;
  endfunction

  int hit_code;

  always @(posedge tck)
    if (trst_n && test_en && valid && !tdump && !dumping) begin
      hit_code = gray_to_binary(q);
      if (expected[hit_code] < SATURATE)
        expected[hit_code]++;
    end

  task automatic clear_expected;
    foreach (expected[c])
      expected[c] = 0;
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // ---------------------------------------------------------------- stimulus

  task automatic wait_tck(input int cycles);
    repeat (cycles) @(negedge tck);
  endtask

  // one input step a CLK period, spread evenly over the given TCK periods
  task automatic ramp(input real from, input real to, input int tck_cycles);
    int steps = tck_cycles * (TCK_PERIOD / CLK_PERIOD);
    for (int s = 0; s < steps; s++) begin
      vin = from + (to - from) * s / steps;
      #(CLK_PERIOD);
    end
    vin = to;
  endtask

  function automatic real code_centre(input int code);
    return (code - 15.5) * LSB;
  endfunction

  // E0 is the first TCK rising edge that finds TDUMP high. Bit i is driven
  // after edge E(i+2) and read here on the falling edge that follows.
  task automatic dump(output counts_t words, output logic [CODES-1:0] map);
    logic [DUMP_BITS-1:0] stream;
    logic [CODES*16-1:0]  flat;
    int unknown = 0;

    @(negedge tck);
    tdump   = 1'b1;
    dumping = 1'b1;
    repeat (2) @(posedge tck);
    for (int i = 0; i < DUMP_BITS; i++) begin
      @(posedge tck);
      @(negedge tck);
      stream[i] = tdo;
      if (tdo !== 1'b0 && tdo !== 1'b1)
        unknown++;
    end
    check(unknown == 0, $sformatf("dump: %0d unknown TDO bits", unknown));

    @(posedge tck);
    @(negedge tck);
    check(tdo === 1'b0, "dump: TDO not low after the last bit");
    tdump   = 1'b0;
    dumping = 1'b0;

    for (int c = 0; c < CODES; c++)
      for (int b = 0; b < 16; b++)
        flat[16 * c + 15 - b] = stream[16 * c + b];
    words = flat;
    for (int k = 0; k < CODES; k++)
      map[k] = stream[16 * CODES + k];
  endtask

  // every count and the map against the scoreboard
  task automatic compare_dump(input string name, input counts_t words,
                              input logic [CODES-1:0] map);
    for (int c = 0; c < CODES; c++) begin
      check(words[c] === 16'(expected[c]),
            $sformatf("%s: code %0d counted %0d, expected %0d", name, c, words[c], expected[c]));
      check(map[c] === (expected[c] == 0),
            $sformatf("%s: map bit %0d is %b, count %0d", name, c, map[c], expected[c]));
    end
  endtask

  function automatic int map_ones(input logic [CODES-1:0] map);
    int n = 0;
    for (int c = 0; c < CODES; c++)
      n += (map[c] === 1'b1);
    return n;
  endfunction

  // ---------------------------------------------------------------- cases

  counts_t          words, again;
  logic [CODES-1:0] map, map_again;

  task automatic enter_test_mode;
    @(negedge tck);
    test_en = 1'b1;
  endtask

  // slow ramp on the ideal model: 64 hits a code, an empty map
  task automatic case_ramp;
    clear_expected();
    enter_test_mode();
    ramp(-0.25, 0.25, 2560);
    dump(words, map);
    compare_dump("ramp", words, map);
    for (int c = 1; c < CODES - 1; c++)
      check(words[c] >= 62 && words[c] <= 66,
            $sformatf("ramp: code %0d counted %0d, expected 64 +- 2", c, words[c]));
    check(map === '0, $sformatf("ramp: map %h, expected empty", map));

    // a second dump reads the same words, with the hits in between
    dump(again, map_again);
    compare_dump("ramp, second dump", again, map_again);
    check(again[30:0] === words[30:0] && again[31] > words[31],
          "ramp: second dump differs from the first");
  endtask

  // distinct counts in scrambled order: catches a wrong field order or bit order
  task automatic case_order;
    int order [CODES];
    foreach (order[k])
      order[k] = (k * 13 + 5) % CODES;

    vin = -0.3;
    wait_tck(2);
    trst_n = 1'b0;
    clear_expected();
    @(negedge tck);
    trst_n = 1'b1;
    foreach (order[k]) begin
      vin = code_centre(order[k]);
      wait_tck(3 * order[k] + 1);
    end
    vin = code_centre(0);
    wait_tck(2);
    vin = -0.3;
    wait_tck(2);

    dump(words, map);
    compare_dump("order", words, map);
    check(words[1] == 16'd4 && words[16] == 16'd49 && words[31] == 16'd94,
          $sformatf("order: codes 1, 16, 31 counted %0d %0d %0d, expected 4 49 94",
                    words[1], words[16], words[31]));
  endtask

  // TRST_N asserted between TCK edges while counting and in the middle of a dump
  task automatic case_reset;
    vin = code_centre(7);
    wait_tck(40);
    #(TCK_PERIOD / 3);
    trst_n = 1'b0;
    clear_expected();
    vin = code_centre(9);
    wait_tck(3);
    check(tdo === 1'b0, "reset: TDO not low in reset");
    trst_n = 1'b1;
    wait_tck(25);
    vin = code_centre(10);
    wait_tck(10);
    dump(words, map);
    compare_dump("reset while counting", words, map);
    check(words[9] == 16'd26 && words[7] == 16'd0,
          $sformatf("reset while counting: codes 7, 9 counted %0d %0d, expected 0 26",
                    words[7], words[9]));

    vin = -0.3;
    fork
      dump(words, map);
      begin
        wait_tck(100);
        #(TCK_PERIOD / 3);
        trst_n = 1'b0;
        clear_expected();
        #(TCK_PERIOD);
        trst_n = 1'b1;
      end
    join
    wait_tck(2);
    dump(words, map);
    compare_dump("reset during a dump", words, map);
    check(map === ~32'(1), $sformatf("reset during a dump: map %h, expected all codes but 0", map));
  endtask

  // one code held past 65535 hits
  // The count of code 20 is preset through the hierarchy just below the
  // limit, because the model costs about 0.2 ms of CPU a CLK period and
  // 65536 TCK periods would take minutes.
  task automatic case_saturation;
    @(negedge tck);
    trst_n = 1'b0;
    clear_expected();
    @(negedge tck);
    trst_n = 1'b1;
    dut.count[20] = 16'(SATURATE - 12);
    expected[20]  = SATURATE - 12;
    vin = code_centre(20);
    wait_tck(20);
    vin = code_centre(21);
    wait_tck(3);
    dump(words, map);
    compare_dump("saturation", words, map);
    check(words[20] == 16'hffff && words[21] == 16'd3,
          $sformatf("saturation: codes 20, 21 counted %0d %0d, expected 65535 3",
                    words[20], words[21]));
  endtask

  // thresholds 12 and 13 swapped, and the missing code's word left in the
  // holding register when test mode is entered
  task automatic case_swapped;
    clear_expected();
    force model.held = 5'(12 ^ (12 >> 1));
    #(CLK_PERIOD);
    release model.held;
    enter_test_mode();
    @(posedge tck);
    check(q === 5'(12 ^ (12 >> 1)) && valid === 1'b0,
          "swapped: first TCK edge in test mode does not see the left word with valid low");
    ramp(-0.25, 0.25, 2560);
    dump(words, map);
    compare_dump("swapped", words, map);
    check(map === 32'(1) << 12 && map_ones(map) == 1,
          $sformatf("swapped: map %h, expected code 12 alone", map));
    check(words[11] >= 126 && words[11] <= 130 && words[13] >= 62 && words[13] <= 66,
          $sformatf("swapped: codes 11, 13 counted %0d %0d, expected 128 and 64 +- 2",
                    words[11], words[13]));
  endtask

  // ---------------------------------------------------------------- run

  string run_case;

  initial begin
    if (!$value$plusargs("case=%s", run_case))
      $fatal(1, "tb_salfa_test: +case=ideal or +case=swapped is needed");

    wait_tck(4);
    trst_n = 1'b1;
    wait_tck(2);

    if (run_case == "ideal") begin
      case_ramp();
      case_order();
      case_reset();
      case_saturation();
    end else if (run_case == "swapped") begin
      case_swapped();
    end else begin
      $fatal(1, "tb_salfa_test: unknown case %s", run_case);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
