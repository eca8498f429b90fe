// ------------------------------------------------------------------------------
// salfa_test.sv  test-mode code density counter and TDO shift-out
// ------------------------------------------------------------------------------
module salfa_test (
  input  logic       tck,
  input  logic       trst_n,
  input  logic       test_en,
  input  logic       tdump,
  input  logic [4:0] q,
  input  logic       valid,
  output logic       tdo
);

  localparam int         CODES       = 32;
  localparam int         COUNT_BITS  = 16;
  localparam logic [9:0] COUNT_TOTAL = 10'(CODES * COUNT_BITS);
  localparam logic [9:0] DUMP_BITS   = 10'(CODES * COUNT_BITS + CODES);

  logic [COUNT_BITS-1:0] count [CODES];
  logic [CODES-1:0]      missing;
  logic                  dumping;
  logic [9:0]            index;

  // input register
  // The held word is read and converted on one TCK edge and counted on the
  // next, so the input pins see one flip-flop each.
  logic [4:0] code;
  logic       hit;
  logic       tdump_seen, tdump_last;

  always_ff @(posedge tck or negedge trst_n) begin
    if (!trst_n) begin
      code       <= '0;
      hit        <= 1'b0;
      tdump_seen <= 1'b1;
    end else begin
      code       <= {q[4], ^q[4:3], ^q[4:2], ^q[4:1], ^q[4:0]};
      hit        <= test_en & valid & ~tdump & ~dumping;
      tdump_seen <= tdump;
    end
  end

  // shared saturating incrementer
  logic [COUNT_BITS-1:0] selected;
  logic [COUNT_BITS-1:0] incremented;

  assign selected    = count[code];
  assign incremented = (&selected) ? selected : selected + 1'b1;

  // codes counted zero
  logic [CODES-1:0] zero;

  always_comb
    for (int c = 0; c < CODES; c++)
      zero[c] = (count[c] == '0);

  // The counts rotate through the dump, MSB of code 0 at the head, so that
  // after 512 shifts every count is back in its own register and a second
  // dump reads the same words.
  always_ff @(posedge tck or negedge trst_n) begin
    if (!trst_n) begin
      for (int c = 0; c < CODES; c++)
        count[c] <= '0;
    end else if (dumping && index < COUNT_TOTAL) begin
      for (int c = 0; c < CODES; c++)
        count[c] <= {count[c][COUNT_BITS-2:0], count[(c + 1) % CODES][COUNT_BITS-1]};
    end else if (hit && !dumping) begin
      count[code] <= incremented;
    end
  end

  // dump sequence
  // The dump starts one edge after TDUMP is first seen high, once the last
  // word read has been counted. The edge detector resets high, so that a
  // reset with TDUMP held high starts no dump: TDUMP must be seen low first.
  always_ff @(posedge tck or negedge trst_n) begin
    if (!trst_n) begin
      tdump_last <= 1'b1;
      dumping    <= 1'b0;
      index      <= '0;
      missing    <= '0;
      tdo        <= 1'b0;
    end else begin
      tdump_last <= tdump_seen;

      if (!dumping) begin
        tdo <= 1'b0;
        if (tdump_seen && !tdump_last) begin
          dumping <= 1'b1;
          index   <= '0;
          missing <= zero;
        end
      end else if (index < COUNT_TOTAL) begin
        tdo   <= count[0][COUNT_BITS-1];
        index <= index + 1'b1;
      end else if (index < DUMP_BITS) begin
        tdo     <= missing[0];
        missing <= missing >> 1;
        index   <= index + 1'b1;
      end else begin
        tdo     <= 1'b0;
        dumping <= 1'b0;
      end
    end
  end

endmodule
