// ============================================================================
// rx_deser.sv : demux groups to words, div4 to word clock
// ============================================================================

module rx_deser #(
  parameter int unsigned Bits  = 16,
  parameter int unsigned Depth = 4
) (
  input  logic               clk_div4_i,
  input  logic               gate_open_i,
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic [Bits*8-1:0]  q_i,
  output logic [Bits*16-1:0] word_o,
  output logic               valid_o
);

  localparam int unsigned AddrW = $clog2(Depth);
  localparam int unsigned PtrW  = AddrW + 1;

  // --------------------------------------------------------------------------
  // Group order
  // --------------------------------------------------------------------------

  // Burst bit 2k comes from the rising sampler on q[k], bit 2k+1 from the
  // falling sampler on q[4+k].
  function automatic logic [Bits*8-1:0] burst_order(input logic [Bits*8-1:0] group);
    logic [Bits*8-1:0] bits;
    for (int i = 0; i < int'(Bits); i++) begin
      for (int k = 0; k < 4; k++) begin
        bits[8*i + 2*k]     = group[8*i + k];
        bits[8*i + 2*k + 1] = group[8*i + 4 + k];
      end
    end
    return bits;
  endfunction

  function automatic logic [PtrW-1:0] to_gray(input logic [PtrW-1:0] bin);
    return bin ^ (bin >> 1);
  endfunction

  // --------------------------------------------------------------------------
  // Pairing, div4 falling edge
  // --------------------------------------------------------------------------

  // The dividers sit in reset while the gate is closed, so gate_open doubles
  // as the pairing reset. It only moves while clk_div4 is held.
  logic pair_rst_n;
  assign pair_rst_n = rst_ni & gate_open_i;

  logic              primed_q;
  logic              high_q;
  logic [Bits*8-1:0] low_group_q;

  // The low group and each FIFO row load through the library's clock gate on
  // the inverted clk_div4, so that a bank holds without a load multiplexer in
  // front of each of its flip-flops. The gate samples its enable while
  // clk_div4 is high, and the enables leave falling-edge flip-flops.
  logic div4_n;
  assign div4_n = ~clk_div4_i;

  // The first capture of a burst holds the demux reset value and is dropped
  always_ff @(negedge clk_div4_i or negedge pair_rst_n) begin
    if (!pair_rst_n) begin
      primed_q <= 1'b0;
      high_q   <= 1'b0;
    end else if (!primed_q) begin
      primed_q <= 1'b1;
    end else begin
      high_q <= ~high_q;
    end
  end

  logic low_clk;

  OPENROAD_CLKGATE u_low_gate (
    .CK  (div4_n),
    .E   (primed_q && !high_q),
    .GCK (low_clk)
  );

  always_ff @(posedge low_clk) begin
    low_group_q <= burst_order(q_i);
  end

  // --------------------------------------------------------------------------
  // FIFO write side
  // --------------------------------------------------------------------------

  logic [Bits*16-1:0] rows [Depth];
  logic [PtrW-1:0]    wr_bin_q;
  logic [PtrW-1:0]    wr_gray_q;
  logic               push;

  assign push = primed_q && high_q;

  // Between bursts clk_div4 stops and the pointer holds
  always_ff @(negedge clk_div4_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wr_bin_q  <= '0;
      wr_gray_q <= '0;
    end else if (push) begin
      wr_bin_q  <= wr_bin_q + 1'b1;
      wr_gray_q <= to_gray(wr_bin_q + 1'b1);
    end
  end

  logic [Bits*8-1:0] high_group;
  assign high_group = burst_order(q_i);

  logic [Bits*16-1:0] row_word;

  always_comb begin
    for (int i = 0; i < int'(Bits); i++) row_word[16*i +: 16] = {high_group[8*i +: 8], low_group_q[8*i +: 8]};
  end

  for (genvar r = 0; r < int'(Depth); r++) begin : g_row
    logic row_clk;

    OPENROAD_CLKGATE u_row_gate (
      .CK  (div4_n),
      .E   (push && wr_bin_q[AddrW-1:0] == AddrW'(r)),
      .GCK (row_clk)
    );

    logic [Bits*16-1:0] mem_q;

    always_ff @(posedge row_clk) begin
      mem_q <= row_word;
    end

    assign rows[r] = mem_q;
  end

  // --------------------------------------------------------------------------
  // FIFO read side, word clock
  // --------------------------------------------------------------------------

  logic [PtrW-1:0] wr_gray_meta_q;
  logic [PtrW-1:0] wr_gray_sync_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      wr_gray_meta_q <= '0;
      wr_gray_sync_q <= '0;
    end else begin
      wr_gray_meta_q <= wr_gray_q;
      wr_gray_sync_q <= wr_gray_meta_q;
    end
  end

  logic [PtrW-1:0] rd_bin_q;
  logic            not_empty;

  assign not_empty = to_gray(rd_bin_q) != wr_gray_sync_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      rd_bin_q <= '0;
    end else if (not_empty) begin
      rd_bin_q <= rd_bin_q + 1'b1;
    end
  end

  // The named row is registered on the word clock, which keeps the FIFO's
  // multiplexer and its fan-out to every consumer of the word out of their
  // own paths. The row was written before its pointer passed both
  // synchroniser stages, and it holds until the pointer comes round again.
  // The word is zero when none is ready, so that nothing unknown leaves the
  // block.
  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      word_o  <= '0;
      valid_o <= 1'b0;
    end else begin
      valid_o <= not_empty;
      word_o  <= not_empty ? rows[rd_bin_q[AddrW-1:0]] : '0;
    end
  end

endmodule
