// ============================================================================
// prbs7.sv : PRBS7 word generator and per-bit checkers
// ============================================================================

module prbs7 #(
  parameter int unsigned Bits   = 16,
  parameter int unsigned CountW = 16,
  parameter logic [6:0]  Seed   = 7'h7F
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   clear_i,
  input  logic                   gen_step_i,
  output logic [15:0]            gen_word_o,
  input  logic                   check_i,
  input  logic [Bits*16-1:0]     word_i,
  output logic [Bits*CountW-1:0] errors_o
);

  // --------------------------------------------------------------------------
  // x^7 + x^6 + 1, bit 0 of a word first
  // --------------------------------------------------------------------------

  // The state holds the last seven bits, oldest in bit 6, so that the next
  // bit is x[n-7] ^ x[n-6] and a seed comes out first.
  function automatic logic [22:0] run16(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] bits;
    s = state;
    for (int j = 0; j < 16; j++) begin
      bits[j] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
    end
    return {s, bits};
  endfunction

  function automatic logic [22:0] next16(input logic [6:0] history);
    logic [6:0]  h;
    logic [15:0] bits;
    h = history;
    for (int j = 0; j < 16; j++) begin
      bits[j] = h[6] ^ h[5];
      h = {h[5:0], bits[j]};
    end
    return {h, bits};
  endfunction

  function automatic logic [4:0] popcount16(input logic [15:0] value);
    logic [4:0] count;
    count = '0;
    for (int j = 0; j < 16; j++) begin
      count = count + {4'd0, value[j]};
    end
    return count;
  endfunction

  // --------------------------------------------------------------------------
  // Generator
  // --------------------------------------------------------------------------

  logic [6:0]  gen_state_q;
  logic [22:0] gen_next;

  assign gen_next = run16(gen_state_q);

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      gen_state_q <= Seed;
      gen_word_o  <= '0;
    end else if (clear_i) begin
      gen_state_q <= Seed;
      gen_word_o  <= '0;
    end else if (gen_step_i) begin
      gen_state_q <= gen_next[22:16];
      gen_word_o  <= gen_next[15:0];
    end
  end

  // --------------------------------------------------------------------------
  // Checkers
  // --------------------------------------------------------------------------

  // Each checker seeds itself from its first word and then runs free, so a
  // single flipped bit counts once. A word's errors are counted in one word
  // cycle and added to the total in the next, to keep the popcount and the
  // saturating add out of one path.
  //
  // Two banks load through the library's clock gate, so that their
  // flip-flops need no load multiplexer: the checkers' state on a checked
  // word, and the error counts on a checked word and the cycle after it,
  // when the count of the last word is added and the next count is zero
  // unless a word comes. Reset and clear run both clocks.
  logic check_q;
  logic state_clk;
  logic count_clk;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) check_q <= 1'b0;
    else         check_q <= check_i;
  end

  OPENROAD_CLKGATE u_state_gate (
    .CK  (clk_i),
    .E   (!rst_ni || clear_i || check_i),
    .GCK (state_clk)
  );

  OPENROAD_CLKGATE u_count_gate (
    .CK  (clk_i),
    .E   (!rst_ni || clear_i || check_i || check_q),
    .GCK (count_clk)
  );

  for (genvar i = 0; i < int'(Bits); i++) begin : g_check
    logic [15:0]       word;
    logic [6:0]        history_q;
    logic              locked_q;
    logic [4:0]        miss_q;
    logic [CountW-1:0] count_q;
    logic [22:0]       expected;
    logic [CountW:0]   sum;

    assign word     = word_i[16*i +: 16];
    assign expected = next16(history_q);
    assign sum      = {1'b0, count_q} + {{(CountW-4){1'b0}}, miss_q};

    always_ff @(posedge state_clk) begin
      if (!rst_ni || clear_i) begin
        history_q <= '0;
        locked_q  <= 1'b0;
      end else if (!locked_q) begin
        history_q <= {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
        locked_q  <= 1'b1;
      end else begin
        history_q <= expected[22:16];
      end
    end

    always_ff @(posedge count_clk) begin
      if (!rst_ni || clear_i) begin
        miss_q  <= '0;
        count_q <= '0;
      end else begin
        miss_q  <= (check_i && locked_q) ? popcount16(expected[15:0] ^ word) : 5'd0;
        count_q <= sum[CountW] ? '1 : sum[CountW-1:0];
      end
    end

    assign errors_o[CountW*i +: CountW] = count_q;
  end

endmodule
