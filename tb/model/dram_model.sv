// ============================================================================
// dram_model.sv : DRAM read bursts at the pads
// ============================================================================
`timescale 1ps/1fs

module dram_model
  import model_pkg::*;
#(
  parameter logic [31:0] Pattern = 32'hB1BD_AD92
) (
  input  logic       clk,
  input  logic       rd,
  input  logic [2:0] words,
  input  logic       train,
  output logic [1:0] dqs_pad
);

  // dqs_pad: 0 low, 1 high, 2 undriven (both pads at 0 V through the
  // terminations, so the receiver output is unknown)
  localparam logic [1:0] PadLow   = 2'd0;
  localparam logic [1:0] PadHigh  = 2'd1;
  localparam logic [1:0] PadFloat = 2'd2;

  logic [6:0] prbs_state [16];
  int         normal_words;
  real        last_end;

  initial begin
    dqs_pad = PadFloat;
    last_end = 0.0;
  end

  function automatic void restart();
    for (int i = 0; i < 16; i++) prbs_state[i] = 7'h7F;
    normal_words = 0;
    last_end     = 0.0;
  endfunction

  // --------------------------------------------------------------------------
  // Data of one burst
  // --------------------------------------------------------------------------

  function automatic void fill(input int b, input int bits, input bit training);
    for (int i = 0; i < 16; i++) begin
      logic [63:0] data;
      data = '0;
      for (int j = 0; j < bits; j++) begin
        if (training) begin
          data[j] = Pattern[j];
        end else if (data_prbs) begin
          data[j]       = prbs_state[i][6];
          prbs_state[i] = {prbs_state[i][5:0], prbs_state[i][6] ^ prbs_state[i][5]};
        end else begin
          data[j] = coin();
        end
      end
      burst_data[b][i] = data;
    end
    if (!training) begin
      for (int w = 0; w < bits / 16; w++) begin
        if (normal_words + w == inject_word) burst_data[b][inject_bit][16*w + 5] ^= 1'b1;
      end
      normal_words += bits / 16;
    end
  endfunction

  // --------------------------------------------------------------------------
  // Strobe of one burst
  // --------------------------------------------------------------------------

  // 4 UI static preamble, DQS toggling with the data, 8 UI toggling
  // postamble, 2 UI static low, then undriven
  task automatic run_burst(input int b);
    real t0;
    int  cycles;
    t0     = burst_t0[b];
    cycles = burst_bits[b] / 2 + 4;
    #(t0 - PreamblePs - $realtime);
    current_burst = b;
    dqs_pad       = PadLow;
    for (int k = 0; k < cycles; k++) begin
      #(t0 + 2.0 * ui_ps * k - $realtime);
      dqs_pad = PadHigh;
      #(ui_ps);
      dqs_pad = PadLow;
    end
    #(2.0 * ui_ps);
    dqs_pad = PadFloat;
  endtask

  always @(posedge clk) begin
    if (rd && !dram_mute) begin
      automatic int  b     = burst_count % Ring;
      automatic int  bits  = 16 * int'(words);
      automatic real start = $realtime + ReadLatency * WordPs + tdqsck_ps;
      if (start - PreamblePs < last_end) violation("read bursts overlap on the DQS pads");
      burst_t0[b]         = start;
      burst_bits[b]       = bits;
      burst_gate_en_t[b]  = -1.0;
      burst_first_edge[b] = -1;
      fill(b, bits, train);
      burst_count++;
      last_end = start + ui_ps * (bits + 10);
      fork
        run_burst(b);
      join_none
    end
  end

endmodule
