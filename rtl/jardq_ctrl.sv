// ============================================================================
// jardq_ctrl.sv : read-path logic top
// ============================================================================

module jardq_ctrl #(
  parameter int unsigned Bits = 16
) (
  // core side, word clock
  input  logic               clk,
  // The word clock runs during reset, so its registers reset synchronously;
  // the clk_div4 side resets asynchronously because its clock stops between reads.
  /* verilator lint_off SYNCASYNCNET */
  input  logic               rst_n,
  /* verilator lint_on SYNCASYNCNET */
  input  logic               reg_we,
  input  logic [7:0]         reg_addr,
  input  logic [31:0]        reg_wdata,
  output logic [31:0]        reg_rdata,
  input  logic               pd_req,
  input  logic               rd_req,
  input  logic [2:0]         rd_words,
  output logic               rd_ready,
  output logic [Bits*16-1:0] rx_word,
  output logic               rx_valid,
  output logic               train_busy,
  output logic               train_done,
  output logic               train_fail,
  output logic [2:0]         train_phase,

  // DRAM command
  output logic               dram_rd,
  output logic [2:0]         dram_words,
  output logic               dram_train,

  // analog byte
  output logic               pd_n,
  output logic               gate_en,
  output logic [5:0]         gate_code,
  output logic               gate_clr,
  output logic [6:0]         dqs_code,
  output logic [Bits*4-1:0]  dsk,
  input  logic [Bits*8-1:0]  q,
  input  logic               clk_div4,
  input  logic               gate_open
);

  localparam int unsigned SchedW = 40;
  localparam int unsigned CountW = 16;

  // ==========================================================================
  // Gate state through two flops
  // ==========================================================================

  logic gate_meta_q;
  logic gate_sync_q;
  logic gate_last_q;
  logic gate_closed;
  logic close_event;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      gate_meta_q <= 1'b0;
      gate_sync_q <= 1'b0;
      gate_last_q <= 1'b0;
    end else begin
      gate_meta_q <= gate_open;
      gate_sync_q <= gate_meta_q;
      gate_last_q <= gate_sync_q;
    end
  end

  assign gate_closed = !gate_sync_q;
  assign close_event = gate_last_q && !gate_sync_q;

  // ==========================================================================
  // Blocks
  // ==========================================================================

  logic [Bits*16-1:0] word;
  logic               word_valid;

  rx_deser #(
    .Bits (Bits)
  ) u_rx_deser (
    .clk_div4_i  (clk_div4),
    .gate_open_i (gate_open),
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .q_i         (q),
    .word_o      (word),
    .valid_o     (word_valid)
  );

  logic              train_start;
  logic              reg_pd_req;
  logic              prbs_clear;
  logic              prbs_enable;
  logic              prbs_step;
  logic              ovr_codes_we;
  logic [1:0]        ovr_dsk_we;
  logic [6:0]        ovr_dqs_code;
  logic [5:0]        ovr_gate_code;
  logic [4:0]        ovr_gate_cycle;
  logic [Bits*4-1:0] ovr_dsk;
  logic [5:0]        start_gate_code;
  logic [4:0]        start_gate_cycle;
  logic [6:0]        start_dqs_code;
  logic [15:0]       idle_limit;

  logic              train_rd;
  logic              train_two;
  logic [4:0]        gate_cycle;
  logic              gate_fail;
  logic              timeout;
  logic [Bits-1:0]   bit_fail;
  logic [10:0]       train_cycles;

  logic              pd_ready;
  logic              asleep;

  train_seq #(
    .Bits (Bits)
  ) u_train_seq (
    .clk_i              (clk),
    .rst_ni             (rst_n),
    .start_i            (train_start),
    .gate_closed_i      (gate_closed),
    .close_event_i      (close_event),
    .word_valid_i       (word_valid && train_busy),
    .word_i             (word),
    .start_gate_code_i  (start_gate_code),
    .start_gate_cycle_i (start_gate_cycle),
    .start_dqs_code_i   (start_dqs_code),
    .ovr_codes_we_i     (ovr_codes_we),
    .ovr_dsk_we_i       (ovr_dsk_we),
    .ovr_dqs_code_i     (ovr_dqs_code),
    .ovr_gate_code_i    (ovr_gate_code),
    .ovr_gate_cycle_i   (ovr_gate_cycle),
    .ovr_dsk_i          (ovr_dsk),
    .issue_ready_i      (pd_ready),
    .rd_o               (train_rd),
    .rd_two_o           (train_two),
    .dqs_code_o         (dqs_code),
    .gate_code_o        (gate_code),
    .gate_cycle_o       (gate_cycle),
    .dsk_o              (dsk),
    .busy_o             (train_busy),
    .done_o             (train_done),
    .fail_o             (train_fail),
    .gate_fail_o        (gate_fail),
    .timeout_o          (timeout),
    .bit_fail_o         (bit_fail),
    .phase_o            (train_phase),
    .cycles_o           (train_cycles)
  );

  logic [Bits*CountW-1:0] prbs_errors;
  logic [15:0]            prbs_gen;

  prbs7 #(
    .Bits   (Bits),
    .CountW (CountW)
  ) u_prbs7 (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .clear_i    (prbs_clear),
    .gen_step_i (prbs_step),
    .gen_word_o (prbs_gen),
    .check_i    (rx_valid && prbs_enable),
    .word_i     (rx_word),
    .errors_o   (prbs_errors)
  );

  regs #(
    .Bits   (Bits),
    .CountW (CountW)
  ) u_regs (
    .clk_i              (clk),
    .rst_ni             (rst_n),
    .reg_we_i           (reg_we),
    .reg_addr_i         (reg_addr),
    .reg_wdata_i        (reg_wdata),
    .reg_rdata_o        (reg_rdata),
    .busy_i             (train_busy),
    .done_i             (train_done),
    .fail_i             (train_fail),
    .gate_fail_i        (gate_fail),
    .timeout_i          (timeout),
    .asleep_i           (asleep),
    .phase_i            (train_phase),
    .bit_fail_i         (bit_fail),
    .cycles_i           (train_cycles),
    .dqs_code_i         (dqs_code),
    .gate_code_i        (gate_code),
    .gate_cycle_i       (gate_cycle),
    .dsk_i              (dsk),
    .prbs_gen_i         (prbs_gen),
    .prbs_errors_i      (prbs_errors),
    .train_start_o      (train_start),
    .pd_req_o           (reg_pd_req),
    .prbs_clear_o       (prbs_clear),
    .prbs_enable_o      (prbs_enable),
    .prbs_step_o        (prbs_step),
    .ovr_codes_we_o     (ovr_codes_we),
    .ovr_dsk_we_o       (ovr_dsk_we),
    .ovr_dqs_code_o     (ovr_dqs_code),
    .ovr_gate_code_o    (ovr_gate_code),
    .ovr_gate_cycle_o   (ovr_gate_cycle),
    .ovr_dsk_o          (ovr_dsk),
    .start_gate_code_o  (start_gate_code),
    .start_gate_cycle_o (start_gate_cycle),
    .start_dqs_code_o   (start_dqs_code),
    .idle_limit_o       (idle_limit)
  );

  // ==========================================================================
  // Read issue and gate schedule
  // ==========================================================================

  logic [SchedW-1:0] sched_q;
  logic [3:0]        gap_q;
  logic [3:0]        last_len_q;
  logic              core_issue;
  logic              issue;
  logic [2:0]        issue_words;
  logic [2:0]        gate_len;
  logic              line_busy;
  logic [SchedW-1:0] gate_mask;

  assign gate_mask = SchedW'(4'b1111 >> (3'd4 - gate_len));

  assign line_busy  = (sched_q != '0) || !gate_closed || dram_rd;
  assign rd_ready   = pd_ready && !train_busy && !train_start && (gap_q >= last_len_q + 4'd4);
  assign core_issue = rd_req && rd_ready && (rd_words != '0) && (rd_words <= 3'd4);
  assign issue      = train_rd || core_issue;

  // Training reads ask for two words while the gate is found and one after,
  // and always hold gate_en for one word cycle.
  assign issue_words = train_rd ? (train_two ? 3'd2 : 3'd1) : rd_words;
  assign gate_len    = train_rd ? 3'd1 : rd_words;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      dram_rd    <= 1'b0;
      dram_words <= '0;
      dram_train <= 1'b0;
    end else begin
      dram_rd    <= issue;
      dram_words <= issue ? issue_words : 3'd0;
      dram_train <= issue && train_rd;
    end
  end

  // gate_en rises gate_cycle word cycles after the command leaves the logic
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      sched_q    <= '0;
      gap_q      <= '1;
      last_len_q <= '0;
    end else begin
      if (issue) begin
        sched_q    <= (sched_q >> 1) | (gate_mask << (gate_cycle - 5'd1));
        gap_q      <= '0;
        last_len_q <= {1'b0, gate_len};
      end else begin
        sched_q <= sched_q >> 1;
        if (gap_q != '1) gap_q <= gap_q + 1'b1;
      end
    end
  end

  always_ff @(posedge clk) begin
    if (!rst_n) gate_en <= 1'b0;
    else        gate_en <= sched_q[0] && pd_n;
  end

  // ==========================================================================
  // Gate clear
  // ==========================================================================

  // The delayed gate_en falls up to gate_insertion plus 63 gate codes after
  // gate_en, about 4.5 ns at the slowest corner. Two word cycles are counted
  // from that point, so the wait grows with the top bits of the gate code.
  logic [3:0] low_count_q;
  logic [3:0] clear_wait;

  assign clear_wait = 4'd4 + {2'b00, gate_code[5:4]};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      low_count_q <= '0;
      gate_clr    <= 1'b0;
    end else begin
      if (gate_en) low_count_q <= '0;
      else if (low_count_q != '1) low_count_q <= low_count_q + 1'b1;

      if (gate_closed)                                       gate_clr <= 1'b0;
      else if (!gate_en && low_count_q >= clear_wait)       gate_clr <= 1'b1;
    end
  end

  // ==========================================================================
  // Power-down
  // ==========================================================================

  pd_ctrl u_pd_ctrl (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .pd_req_i      (pd_req || reg_pd_req),
    .idle_limit_i  (idle_limit),
    .read_issued_i (issue),
    .busy_i        (line_busy || train_busy),
    .wake_req_i    (rd_req || train_start || train_busy),
    .pd_n_o        (pd_n),
    .ready_o       (pd_ready),
    .asleep_o      (asleep)
  );

  // ==========================================================================
  // Core words
  // ==========================================================================

  // The demux's output register drives the core: its word is zero between
  // reads, and rx_valid stays low on the words that training reads.
  assign rx_valid = word_valid && !train_busy;
  assign rx_word  = word;

endmodule
