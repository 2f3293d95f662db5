// ============================================================================
// reset_tb.sv : unknown outputs of jardq_ctrl after reset
// ============================================================================
`timescale 1ps/1fs

module reset_tb;

  logic         clk = 1'b0;
  logic         rst_n;
  logic         reg_we;
  logic [7:0]   reg_addr;
  logic [31:0]  reg_wdata;
  logic [31:0]  reg_rdata;
  logic         pd_req;
  logic         rd_req;
  logic [2:0]   rd_words;
  logic         rd_ready;
  logic [255:0] rx_word;
  logic         rx_valid;
  logic         train_busy;
  logic         train_done;
  logic         train_fail;
  logic [2:0]   train_phase;
  logic         dram_rd;
  logic [2:0]   dram_words;
  logic         dram_train;
  logic         pd_n;
  logic         gate_en;
  logic [5:0]   gate_code;
  logic         gate_clr;
  logic [6:0]   dqs_code;
  logic [63:0]  dsk;
  logic [127:0] q;
  logic         clk_div4;
  logic         gate_open;

  always #800 clk = ~clk;

  jardq_ctrl dut (
    .clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .pd_req, .rd_req, .rd_words,
    .rd_ready, .rx_word, .rx_valid, .train_busy, .train_done, .train_fail, .train_phase,
    .dram_rd, .dram_words, .dram_train, .pd_n, .gate_en, .gate_code, .gate_clr, .dqs_code,
    .dsk, .q, .clk_div4, .gate_open
  );

  // Every output bit, in one vector
  wire [428:0] outputs = {reg_rdata, rd_ready, rx_word, rx_valid, train_busy, train_done,
                          train_fail, train_phase, dram_rd, dram_words, dram_train, pd_n,
                          gate_en, gate_code, gate_clr, dqs_code, dsk};

  function automatic int unknown(input logic [428:0] value);
    int count;
    count = 0;
    for (int k = 0; k < 429; k++) if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
    return count;
  endfunction

  int in_reset;
  int after_reset;

  // Inputs known, strobe side idle; the strobe clock never runs
  initial begin
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 8'h00;
    reg_wdata = 32'h0;
    pd_req    = 1'b0;
    rd_req    = 1'b0;
    rd_words  = 3'd1;
    q         = '0;
    clk_div4  = 1'b0;
    gate_open = 1'b0;

    repeat (3) @(posedge clk);
    #1 in_reset = unknown(outputs);

    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 after_reset = unknown(outputs);

    $display("unknown_in_reset = %0d", in_reset);
    $display("unknown_bits = %0d", in_reset + after_reset);
    $finish(0);
  end

endmodule
