// ============================================================================
// train_seq.sv : read-gate, strobe and deskew training
// ============================================================================

module train_seq #(
  parameter int unsigned Bits    = 16,
  parameter logic [31:0] Pattern = 32'hB1BD_AD92
) (
  input  logic              clk_i,
  input  logic              rst_ni,

  input  logic              start_i,
  input  logic              gate_closed_i,
  input  logic              close_event_i,
  input  logic              word_valid_i,
  input  logic [Bits*16-1:0] word_i,

  input  logic [5:0]        start_gate_code_i,
  input  logic [4:0]        start_gate_cycle_i,
  input  logic [6:0]        start_dqs_code_i,

  input  logic              ovr_codes_we_i,
  input  logic [1:0]        ovr_dsk_we_i,
  input  logic [6:0]        ovr_dqs_code_i,
  input  logic [5:0]        ovr_gate_code_i,
  input  logic [4:0]        ovr_gate_cycle_i,
  input  logic [Bits*4-1:0] ovr_dsk_i,

  input  logic              issue_ready_i,
  output logic              rd_o,
  output logic              rd_two_o,

  output logic [6:0]        dqs_code_o,
  output logic [5:0]        gate_code_o,
  output logic [4:0]        gate_cycle_o,
  output logic [Bits*4-1:0] dsk_o,

  output logic              busy_o,
  output logic              done_o,
  output logic              fail_o,
  output logic              gate_fail_o,
  output logic              timeout_o,
  output logic [Bits-1:0]   bit_fail_o,
  output logic [2:0]        phase_o,
  output logic [10:0]       cycles_o
);

  // ==========================================================================
  // Constants
  // ==========================================================================

  typedef enum logic [2:0] {
    PhIdle   = 3'd0,
    PhGate   = 3'd1,
    PhStrobe = 3'd2,
    PhDeskew = 3'd3,
    PhVerify = 3'd4,
    PhDone   = 3'd5
  } phase_e;

  typedef enum logic [4:0] {
    StIdle         = 5'd0,
    StGateStart    = 5'd1,
    StGateCoarse   = 5'd2,
    StGateFine     = 5'd3,
    StGateSpan     = 5'd4,
    StGateBack     = 5'd5,
    StGatePlace    = 5'd6,
    StStrobeCoarse = 5'd7,
    StStrobeMid    = 5'd8,
    StStrobeFine   = 5'd9,
    StStrobeCalc   = 5'd10,
    StDeskew       = 5'd11,
    StDeskewCalc   = 5'd12,
    StVerify       = 5'd13,
    StVerifyCheck  = 5'd14,
    StDone         = 5'd15
  } step_e;

  // Read spacing in word cycles. Gate points change the gate code, which must
  // settle before the next gate_en enters a delay of up to 4.5 ns.
  localparam logic [3:0] GateSpacing  = 4'd8;
  localparam logic [3:0] SweepSpacing = 4'd5;
  localparam logic [5:0] MaxAhead     = 6'd6;

  localparam logic [10:0] GateLimit   = 11'd560;
  localparam logic [10:0] StrobeLimit = 11'd300;
  localparam logic [10:0] DeskewLimit = 11'd260;
  localparam logic [10:0] VerifyLimit = 11'd100;

  // Coarse gate taps that may be walked down or up from a start read that
  // came m strobe cycles late. They keep the gate between 300 ps before the
  // first data edge and 1500 ps after it with taps of up to 300 ps, so that no
  // probe opens on an undriven strobe or outlives the burst.
  // Entry m sits at bits [3m+2:3m], m = 8 first.
  localparam logic [26:0] DownTaps = {3'd5, 3'd5, 3'd4, 3'd3, 3'd3, 3'd2, 3'd1, 3'd1, 3'd0};
  localparam logic [26:0] UpTaps   = {3'd0, 3'd0, 3'd1, 3'd1, 3'd2, 3'd3, 3'd3, 3'd4, 3'd5};

  // A batch of fewer than MinTaps taps can cross a single late-count boundary,
  // and a start read on time needs all five taps up because it may sit
  // anywhere in the 400 ps preamble. Until a tap size has been measured, a
  // start read without that room at a code range end moves instead: a word
  // cycle earlier and EarlierTaps up when the room below runs out, or a word
  // cycle later and LaterTaps down when the room above runs out. For taps of
  // 110 to 260 ps the next start read then lands between 300 ps before and
  // 1450 ps after the first data edge. A LaterTaps entry of 0 restarts from
  // the bottom of the batch in the same word cycle.
  // Entry m sits at bits [4m+3:4m], m = 8 first.
  localparam logic [2:0]  MinTaps     = 3'd4;
  localparam logic [35:0] EarlierTaps = {4'd2, 4'd3, 4'd4, 4'd6, 4'd7, 4'd9, 4'd10, 4'd11, 4'd0};
  localparam logic [35:0] LaterTaps   = {4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd7, 4'd5, 4'd4, 4'd4};

  // Start reads, moves and placements of one gate search
  localparam logic [2:0]  GatePasses  = 3'd5;

  // ==========================================================================
  // Result pipeline
  // ==========================================================================

  // Stage 1: per bit, pass against the pattern, and per shift of the pattern
  // the number of bits whose word matches it (two-word gate reads). The 17
  // windows of the pattern differ, so a word matches one shift at most.
  logic              r1_valid_q;
  logic [Bits-1:0]   r1_pass_q;
  logic [4:0]        r1_votes_q [17];

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      r1_valid_q <= 1'b0;
      r1_pass_q  <= '0;
      for (int s = 0; s < 17; s++) r1_votes_q[s] <= '0;
    end else begin
      // loaded every cycle and read only when valid
      r1_valid_q <= word_valid_i;
      for (int i = 0; i < int'(Bits); i++) begin
        r1_pass_q[i] <= word_i[16*i +: 16] == Pattern[15:0];
      end
      for (int s = 0; s < 17; s++) begin
        logic [4:0] votes;
        votes = '0;
        for (int i = 0; i < int'(Bits); i++) begin
          votes = votes + {4'd0, word_i[16*i +: 16] == Pattern[s +: 16]};
        end
        r1_votes_q[s] <= votes;
      end
    end
  end

  // Stage 2: the shift most bits agree on, the lower shift on a tie; two bits
  // at least. A tree of pairs over the 17 shifts.
  logic            r2_valid_q;
  logic [Bits-1:0] r2_pass_q;
  logic [4:0]      r2_shift_q;
  logic [4:0]      r2_votes_q;
  logic [4:0]      best_shift;
  logic [4:0]      best_votes;

  always_comb begin
    logic [4:0] votes [32];
    logic [4:0] shift [32];
    for (int s = 0; s < 32; s++) begin
      votes[s] = (s < 17) ? r1_votes_q[s] : 5'd0;
      shift[s] = 5'(s);
    end
    for (int level = 1; level <= 5; level++) begin
      for (int s = 0; s < 16; s++) begin
        if (s < (32 >> level)) begin
          if (votes[2*s+1] > votes[2*s]) begin
            votes[s] = votes[2*s+1];
            shift[s] = shift[2*s+1];
          end else begin
            votes[s] = votes[2*s];
            shift[s] = shift[2*s];
          end
        end
      end
    end
    best_shift = shift[0];
    best_votes = votes[0];
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      r2_valid_q <= 1'b0;
      r2_pass_q  <= '0;
      r2_shift_q <= '0;
      r2_votes_q <= '0;
    end else begin
      r2_valid_q <= r1_valid_q;
      r2_pass_q  <= r1_pass_q;
      r2_shift_q <= best_shift;
      r2_votes_q <= best_votes;
    end
  end

  logic [3:0] late_cycles;
  logic       late_ok;

  assign late_cycles = 4'(r2_shift_q >> 1);
  assign late_ok     = r2_votes_q >= 5'd2;

  // ==========================================================================
  // Sequencer state
  // ==========================================================================

  step_e       step_q, step_d;
  logic [10:0] phase_timer_q;
  logic [10:0] cycles_q;
  logic        gate_fail_q, gate_fail_d;
  logic        timeout_q, timeout_d;
  logic [Bits-1:0] bit_fail_q, bit_fail_d;

  // sweep engine
  logic       sweep_start;
  logic [5:0] sweep_points;
  logic [3:0] sweep_spacing;
  logic       sweep_two;

  logic       sw_active_q;
  logic [5:0] sw_total_q;
  logic [3:0] sw_spacing_q;
  logic       sw_two_q;
  logic [5:0] sw_issued_q;
  logic [5:0] sw_applied_q;
  logic [5:0] sw_results_q;
  logic [5:0] sw_closed_q;
  logic [3:0] sw_gap_q;
  logic       sw_apply;
  logic       sw_issue;
  logic       sw_done;
  logic       result_valid;
  logic [6:0] closed_now;

  // gate search
  logic [2:0] gate_pass_q, gate_pass_d;
  logic [1:0] retry_q, retry_d;
  logic [6:0] gate_dqs;
  logic [5:0] gate_first_q, gate_first_d;
  logic [4:0] gate_cycle_try_q, gate_cycle_try_d;
  logic [5:0] batch_low_q, batch_low_d;
  logic [2:0] batch_count_q, batch_count_d;
  logic [3:0] boundary_q, boundary_d;
  logic       span_two_q, span_two_d;
  logic [5:0] fine_low_q, fine_low_d;
  logic [5:0] fine_high_q, fine_high_d;
  logic [3:0] late_q [6];
  logic [5:0] late_ok_q;
  logic [5:0] slope_q, slope_d;
  logic       slope_two_q, slope_two_d;
  logic       slope_known_q, slope_known_d;
  logic       slope_kept_q, slope_kept_d;
  logic [5:0] gate_code_trained_q, gate_code_trained_d;
  logic [4:0] gate_cycle_trained_q, gate_cycle_trained_d;

  // strobe and deskew
  logic [6:0] start_dqs_q;
  logic [6:0] coarse_left_q, coarse_left_d;
  logic [6:0] coarse_right_q, coarse_right_d;
  logic [6:0] edge_left_q, edge_left_d;
  logic [6:0] edge_right_q, edge_right_d;
  logic [3:0] strobe_fine_low_q, strobe_fine_low_d;
  logic [3:0] strobe_fine_high_q, strobe_fine_high_d;

  // Each bit's state, kept once and taken over by each phase in turn: its
  // deskew edges as sweep points (first fail left, last fail right), and four
  // flags. bit_seen_q: a coarse pass, then a left deskew fail, then a failed
  // verification read. bit_stop_q: a fine right fail, then a right deskew
  // fail. bit_at_left_q and bit_at_right_q: the bit's coarse edges are the
  // latest, so that its fine results count.
  logic [3:0]      bit_low_q  [Bits];
  logic [3:0]      bit_high_q [Bits];
  logic [Bits-1:0] bit_seen_q;
  logic [Bits-1:0] bit_stop_q;
  logic [Bits-1:0] bit_at_left_q;
  logic [Bits-1:0] bit_at_right_q;

  // bit scans
  logic [$clog2(Bits):0]   scan_q;
  logic [$clog2(Bits)-1:0] scan_bit;
  logic                    scan_done;

  // codes
  logic              ovr_codes_pending_q;
  logic [1:0]        ovr_dsk_pending_q;
  logic              ovr_apply;
  logic [6:0]        ovr_dqs_q;
  logic [5:0]        ovr_gate_code_q;
  logic [4:0]        ovr_gate_cycle_q;
  logic [Bits*4-1:0] ovr_dsk_q;
  logic [6:0] dqs_code_q;
  logic [5:0] gate_code_q;
  logic [4:0] gate_cycle_q;
  logic [3:0] dsk_q [Bits];

  // ==========================================================================
  // Sweep engine
  // ==========================================================================

  // Codes for point k move only once the gates of points 0 to k-1 have closed
  // as seen through the synchroniser, so they never move under an open gate.
  assign closed_now = {1'b0, sw_closed_q} + {6'd0, close_event_i};
  assign sw_apply   = sw_active_q && (sw_applied_q < sw_total_q) && gate_closed_i &&
                      ((sw_applied_q == '0) || (closed_now >= {1'b0, sw_applied_q}));
  assign sw_issue   = sw_active_q && (sw_issued_q < sw_total_q) && (sw_applied_q != '0) &&
                      (sw_issued_q < sw_applied_q + MaxAhead) && issue_ready_i &&
                      ((sw_issued_q == '0) || (sw_gap_q >= sw_spacing_q - 4'd1));
  assign result_valid = sw_active_q && r2_valid_q && (sw_results_q < sw_total_q);
  assign sw_done    = sw_active_q && (sw_results_q == sw_total_q) && (sw_closed_q == sw_total_q);

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      sw_active_q  <= 1'b0;
      sw_total_q   <= '0;
      sw_spacing_q <= '0;
      sw_two_q     <= 1'b0;
      sw_issued_q  <= '0;
      sw_applied_q <= '0;
      sw_results_q <= '0;
      sw_closed_q  <= '0;
      sw_gap_q     <= '0;
    end else if (sweep_start) begin
      sw_active_q  <= 1'b1;
      sw_total_q   <= sweep_points;
      sw_spacing_q <= sweep_spacing;
      sw_two_q     <= sweep_two;
      sw_issued_q  <= '0;
      sw_applied_q <= '0;
      sw_results_q <= '0;
      sw_closed_q  <= '0;
      sw_gap_q     <= '0;
    end else if (step_q == StIdle || step_q == StDone || sw_done) begin
      sw_active_q  <= 1'b0;
    end else if (sw_active_q) begin
      if (sw_apply)                                 sw_applied_q <= sw_applied_q + 1'b1;
      if (sw_issue)                                 sw_issued_q  <= sw_issued_q + 1'b1;
      if (result_valid)                             sw_results_q <= sw_results_q + 1'b1;
      if (close_event_i && sw_closed_q < sw_total_q) sw_closed_q <= sw_closed_q + 1'b1;
      if (sw_issue)                                 sw_gap_q     <= '0;
      else if (sw_gap_q != '1)                      sw_gap_q     <= sw_gap_q + 1'b1;
    end
  end

  assign rd_o     = sw_issue;
  assign rd_two_o = sw_two_q;

  // ==========================================================================
  // Point codes
  // ==========================================================================

  function automatic logic [6:0] clip_code(input logic signed [8:0] value);
    if (value < 0)          return 7'd0;
    else if (value > 9'sd127) return 7'd127;
    else                    return value[6:0];
  endfunction

  // The last coarse tap and the fine codes above it stop at code 63
  function automatic logic [5:0] top_code(input logic [6:0] value);
    return value[6] ? 6'd63 : value[5:0];
  endfunction

  logic [6:0] point_dqs;
  logic [5:0] point_gate_code;
  logic [4:0] point_gate_cycle;
  logic [3:0] point_dsk_all;
  logic       point_dsk_trained;
  logic       dsk_write;
  logic [3:0] dsk_trained;
  logic       dsk_range_fail;

  // A start read that no two bits agree on is repeated with the strobe moved
  // by about half a UI each way, then a whole UI early.
  always_comb begin
    unique case (retry_q)
      2'd1:    gate_dqs = clip_code($signed({2'b00, start_dqs_q}) - 9'sd24);
      2'd2:    gate_dqs = clip_code($signed({2'b00, start_dqs_q}) + 9'sd24);
      2'd3:    gate_dqs = clip_code($signed({2'b00, start_dqs_q}) - 9'sd48);
      default: gate_dqs = start_dqs_q;
    endcase
  end

  always_comb begin
    logic [5:0] k;
    k = sw_applied_q;
    point_dqs         = gate_dqs;
    point_gate_code   = gate_code_trained_q;
    point_gate_cycle  = gate_cycle_trained_q;
    point_dsk_all     = '0;
    point_dsk_trained = 1'b0;

    unique case (step_q)
      StGateStart: begin
        point_gate_code  = gate_first_q;
        point_gate_cycle = gate_cycle_try_q;
      end
      StGateCoarse: begin
        point_gate_code  = top_code({1'b0, batch_low_q} + {1'b0, k[3:0], 2'b00});
        point_gate_cycle = gate_cycle_try_q;
      end
      StGateFine: begin
        point_gate_code  = (k < 6'd3) ? top_code({1'b0, fine_low_q} + {1'b0, k} + 7'd1)
                                      : top_code({1'b0, fine_high_q} + {1'b0, k} - 7'd2);
        point_gate_cycle = gate_cycle_try_q;
      end
      StStrobeCoarse: begin
        point_dqs = {k[3:0], 3'b100};
      end
      StStrobeFine: begin
        point_dqs = (k < 6'd8) ? clip_code($signed({2'b00, coarse_left_q}) - 9'sd7 + $signed({3'b000, k}))
                               : clip_code($signed({2'b00, coarse_right_q}) - 9'sd7 + $signed({3'b000, k}));
      end
      StDeskew: begin
        point_dqs     = k[4] ? edge_right_q : edge_left_q;
        point_dsk_all = k[3:0];
      end
      StVerify: begin
        point_dqs         = 7'((({1'b0, edge_left_q} + {1'b0, edge_right_q} + 8'd1) >> 1));
        point_dsk_trained = 1'b1;
      end
      default: ;
    endcase
  end

  // ==========================================================================
  // Codes
  // ==========================================================================

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      dqs_code_q   <= 7'd44;
      gate_code_q  <= 6'd32;
      gate_cycle_q <= 5'd17;
      for (int i = 0; i < int'(Bits); i++) dsk_q[i] <= '0;
    end else if (sw_apply) begin
      dqs_code_q   <= point_dqs;
      gate_code_q  <= point_gate_code;
      gate_cycle_q <= point_gate_cycle;
      if (!point_dsk_trained) begin
        for (int i = 0; i < int'(Bits); i++) dsk_q[i] <= point_dsk_all;
      end
    end else if (dsk_write) begin
      // the deskew scan runs after the sweep's last gate has closed
      dsk_q[scan_bit] <= dsk_range_fail ? 4'd0 : dsk_trained;
    end else if (ovr_apply) begin
      if (ovr_codes_pending_q) begin
        dqs_code_q   <= ovr_dqs_q;
        gate_code_q  <= ovr_gate_code_q;
        gate_cycle_q <= ovr_gate_cycle_q;
      end
      for (int i = 0; i < int'(Bits); i++) begin
        if (ovr_dsk_pending_q[i / (int'(Bits) / 2)]) dsk_q[i] <= ovr_dsk_q[4*i +: 4];
      end
    end
  end

  // Register writes wait for a closed gate and an idle sequencer
  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      ovr_codes_pending_q <= 1'b0;
      ovr_dsk_pending_q   <= '0;
      ovr_dqs_q           <= '0;
      ovr_gate_code_q     <= '0;
      ovr_gate_cycle_q    <= '0;
      ovr_dsk_q           <= '0;
    end else begin
      if (ovr_apply) begin
        ovr_codes_pending_q <= 1'b0;
        ovr_dsk_pending_q   <= '0;
      end
      if (ovr_codes_we_i) begin
        ovr_codes_pending_q <= 1'b1;
        ovr_dqs_q           <= ovr_dqs_code_i;
        ovr_gate_code_q     <= ovr_gate_code_i;
        ovr_gate_cycle_q    <= ovr_gate_cycle_i;
      end
      for (int h = 0; h < 2; h++) begin
        if (ovr_dsk_we_i[h]) begin
          ovr_dsk_pending_q[h] <= 1'b1;
          ovr_dsk_q[h*2*int'(Bits) +: 2*int'(Bits)] <= ovr_dsk_i[h*2*int'(Bits) +: 2*int'(Bits)];
        end
      end
    end
  end

  assign ovr_apply = (ovr_codes_pending_q || |ovr_dsk_pending_q) && gate_closed_i && (step_q == StIdle || step_q == StDone);

  assign dqs_code_o   = dqs_code_q;
  assign gate_code_o  = gate_code_q;
  assign gate_cycle_o = gate_cycle_q;
  for (genvar i = 0; i < int'(Bits); i++) begin : g_dsk
    assign dsk_o[4*i +: 4] = dsk_q[i];
  end

  // ==========================================================================
  // Results
  // ==========================================================================

  // Gate reads: the late count of each point of a batch
  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      for (int k = 0; k < 6; k++) late_q[k] <= '0;
      late_ok_q <= '0;
    end else if (result_valid && sw_results_q < 6'd6) begin
      late_q[sw_results_q[2:0]]    <= late_cycles;
      late_ok_q[sw_results_q[2:0]] <= late_ok;
    end
  end

  // Strobe, deskew and verification reads: each bit's state moves as its
  // results arrive, in point order. k is the point whose result arrives.
  logic [5:0]      k_result;
  logic [Bits-1:0] first_pass;

  assign k_result   = sw_results_q;
  assign first_pass = r2_pass_q & ~bit_seen_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      bit_seen_q     <= '0;
      bit_stop_q     <= '0;
      bit_at_left_q  <= '0;
      bit_at_right_q <= '0;
      for (int i = 0; i < int'(Bits); i++) begin
        bit_low_q[i]  <= '0;
        bit_high_q[i] <= '0;
      end
    end else if (sweep_start) begin
      unique case (step_d)
        StStrobeCoarse: begin
          bit_seen_q     <= '0;
          bit_at_left_q  <= '0;
          bit_at_right_q <= '0;
        end
        StStrobeFine: bit_stop_q <= '0;
        // The deskew edges are read only behind their flags, so the
        // flags alone restart them.
        StDeskew: begin
          bit_seen_q <= '0;
          bit_stop_q <= '0;
        end
        StVerify: bit_seen_q <= '0;
        default: ;
      endcase
    end else if (result_valid) begin
      unique case (step_q)
        // The latest first pass and the latest last pass so far, and the
        // bits that have them
        StStrobeCoarse: begin
          bit_seen_q <= bit_seen_q | r2_pass_q;
          if (|first_pass) bit_at_left_q  <= first_pass;
          if (|r2_pass_q)  bit_at_right_q <= r2_pass_q;
        end
        // right of the coarse edge, passes in a row until a fail
        StStrobeFine: if (k_result >= 6'd8) bit_stop_q <= bit_stop_q | ~r2_pass_q;
        // first fail of the left half, last fail of the right half
        StDeskew: begin
          for (int i = 0; i < int'(Bits); i++) begin
            if (!r2_pass_q[i]) begin
              if (k_result < 6'd16) begin
                if (!bit_seen_q[i]) bit_low_q[i] <= k_result[3:0];
                bit_seen_q[i] <= 1'b1;
              end else begin
                bit_high_q[i] <= k_result[3:0];
                bit_stop_q[i] <= 1'b1;
              end
            end
          end
        end
        StVerify: bit_seen_q <= bit_seen_q | ~r2_pass_q;
        default: ;
      endcase
    end
  end

  // ==========================================================================
  // Gate search arithmetic
  // ==========================================================================

  // Batch around the start read. Its top tap may stop short at code 63.
  logic [2:0] taps_down;
  logic [2:0] taps_up;
  logic [5:0] batch_low_next;
  logic [2:0] batch_count_next;
  logic       move_next;
  logic       move_ok;
  logic [5:0] move_code;
  logic [4:0] move_cycle;

  always_comb begin
    logic [3:0] m;
    logic [3:0] room_down;
    logic [3:0] room_up;
    logic [4:0] above;
    logic [3:0] jump;
    logic [6:0] jump_code;
    logic [2:0] need;
    m          = (late_q[0] > 4'd8) ? 4'd8 : late_q[0];
    above      = 5'((7'd66 - {1'b0, gate_first_q}) >> 2);
    taps_down  = DownTaps[3*m +: 3];
    taps_up    = UpTaps[3*m +: 3];
    room_down  = gate_first_q[5:2];
    room_up    = above[4] ? 4'd15 : above[3:0];
    move_next  = 1'b0;
    move_ok    = 1'b1;
    move_code  = gate_first_q;
    move_cycle = gate_cycle_try_q;
    jump       = '0;
    jump_code  = '0;

    if ({1'b0, taps_down} > room_down) begin
      taps_down  = room_down[2:0];
      jump       = EarlierTaps[4*m +: 4];
      jump_code  = {1'b0, gate_first_q} + {1'b0, jump, 2'b00};
      move_code  = top_code(jump_code);
      move_cycle = gate_cycle_try_q - 5'd1;
      move_ok    = gate_cycle_try_q != '0;
    end else if ({1'b0, taps_up} > room_up) begin
      taps_up    = room_up[2:0];
      jump       = LaterTaps[4*m +: 4];
      if (jump == '0) begin
        move_code = gate_first_q - {1'b0, taps_down, 2'b00};
      end else begin
        move_code  = gate_first_q - {jump, 2'b00};
        move_cycle = gate_cycle_try_q + 5'd1;
        move_ok    = gate_cycle_try_q != '1;
      end
    end
    need = (m == '0) ? UpTaps[2:0] : MinTaps;
    if ({1'b0, taps_down} + {1'b0, taps_up} < {1'b0, need} && !slope_known_q) move_next = 1'b1;

    batch_low_next   = gate_first_q - {1'b0, taps_down, 2'b00};
    batch_count_next = taps_down + taps_up + 3'd1;
  end

  // Brackets of boundary j (first late count in the batch) and of j+2, or j+1.
  // Once a tap size is known the second bracket may be missing.
  logic       bracket_ok;
  logic       bracket_second;
  logic [3:0] bracket_j;
  logic       bracket_two;
  logic [5:0] bracket_low;
  logic [5:0] bracket_high;

  always_comb begin
    logic [2:0] k1;
    logic [2:0] k2;
    logic [2:0] k3;
    logic       f1, f2, f3, all_ok;
    bracket_j = late_q[0];
    k1 = '0; k2 = '0; k3 = '0;
    f1 = 1'b0; f2 = 1'b0; f3 = 1'b0;
    all_ok = 1'b1;
    for (int k = 5; k >= 1; k--) begin
      if (3'(k) < batch_count_q) begin
        if (late_q[k] >= bracket_j + 4'd1) begin k1 = 3'(k); f1 = 1'b1; end
        if (late_q[k] >= bracket_j + 4'd2) begin k2 = 3'(k); f2 = 1'b1; end
        if (late_q[k] >= bracket_j + 4'd3) begin k3 = 3'(k); f3 = 1'b1; end
      end
    end
    for (int k = 0; k < 6; k++) begin
      if (3'(k) < batch_count_q && !late_ok_q[k]) all_ok = 1'b0;
    end
    bracket_ok     = all_ok && f1 && (f2 || slope_known_q);
    bracket_second = f2;
    bracket_two    = f3;
    bracket_low  = batch_low_q + {1'b0, k1 - 3'd1, 2'b00};
    bracket_high = batch_low_q + {1'b0, (f3 ? k3 : k2) - 3'd1, 2'b00};
  end

  // Placement in the middle of the preamble, 250 ps before the first edge. It
  // takes three word cycles, with the boundary edges and the distance back from
  // them registered in turn, to keep the multiply out of the decision's path.
  logic       span_ok;
  logic [5:0] span_edge;
  logic [5:0] span_codes;
  logic       span_two;
  logic [9:0] span_back;
  logic       place_fine_ok_q;
  logic [5:0] place_edge_q;
  logic [5:0] place_span_q;
  logic       place_two_q;
  logic [9:0] place_back_q;

  always_comb begin
    logic [1:0] first_low;
    logic [1:0] first_high;
    logic [5:0] edge_j2;
    logic [3:0] boundary_j2;

    boundary_j2 = boundary_q + (span_two_q ? 4'd2 : 4'd1);
    first_low  = 2'd3;
    first_high = 2'd3;
    for (int k = 2; k >= 0; k--) begin
      if (late_q[k] >= boundary_q + 4'd1)  first_low  = 2'(k);
      if (late_q[k+3] >= boundary_j2 + 4'd1) first_high = 2'(k);
    end
    span_edge = fine_low_q  + {4'd0, first_low}  + 6'd1;
    edge_j2   = fine_high_q + {4'd0, first_high} + 6'd1;

    // tap size from an earlier pass
    if (slope_kept_q) begin
      span_ok    = &late_ok_q[2:0];
      span_codes = slope_q;
      span_two   = slope_two_q;
    end else begin
      span_ok    = &late_ok_q && (edge_j2 > span_edge);
      span_codes = edge_j2 - span_edge;
      span_two   = span_two_q;
    end
  end

  always_comb begin
    logic [12:0] numerator;
    numerator = 13'({4'd0, boundary_q, 2'b00} + 10'd5) * 13'({7'd0, place_span_q});
    span_back = place_two_q ? 10'((numerator + 13'd7) >> 3) : 10'((numerator + 13'd3) >> 2);
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      place_fine_ok_q <= 1'b0;
      place_edge_q    <= '0;
      place_span_q    <= '0;
      place_two_q     <= 1'b0;
      place_back_q    <= '0;
    end else begin
      if (step_q == StGateSpan) begin
        place_fine_ok_q <= span_ok;
        place_edge_q    <= span_edge;
        place_span_q    <= span_codes;
        place_two_q     <= span_two;
      end
      if (step_q == StGateBack) place_back_q <= span_back;
    end
  end

  logic              place_ok;
  logic              place_done;
  logic signed [9:0] place_code;
  logic signed [9:0] place_next;
  logic [4:0]        place_cycle;

  always_comb begin
    logic [9:0] codes_per_word;
    codes_per_word = place_two_q ? {2'b00, place_span_q, 2'b00} : {1'b0, place_span_q, 3'b000};
    place_code     = $signed({4'd0, place_edge_q}) - $signed(place_back_q);

    // A code one past either end is taken at that end, at most 60 ps off,
    // because the word cycle beside it may have no room for the boundary.
    if (place_code == -10'sd1)  place_code = 10'sd0;
    if (place_code == 10'sd64)  place_code = 10'sd63;
    place_ok    = place_fine_ok_q && (place_back_q < 10'd256);
    place_done  = place_ok && boundary_q == '0 && place_code >= 0 && place_code <= 10'sd63;
    place_cycle = gate_cycle_try_q;
    place_next  = place_code + 10'sd4;

    // Out of the tap range: move a whole word cycle and try again one tap late
    if (place_code < 0) begin
      place_cycle = gate_cycle_try_q - 5'd1;
      place_next  = place_code + $signed(codes_per_word) + 10'sd4;
    end else if (place_code > 10'sd63) begin
      place_cycle = gate_cycle_try_q + 5'd1;
      place_next  = place_code - $signed(codes_per_word) + 10'sd4;
    end
    if (place_code < 0 && gate_cycle_try_q == '0)  place_ok = 1'b0;
    if (place_code > 10'sd63 && gate_cycle_try_q == '1) place_ok = 1'b0;
    if (place_next < 0)        place_next = '0;
    if (place_next > 10'sd63)  place_next = 10'sd63;
  end

  // ==========================================================================
  // Strobe and deskew arithmetic
  // ==========================================================================

  // The strobe's edges are maxima over the bits, and they are taken as the
  // results arrive: the latest first and last coarse pass, then the fine
  // points around them of the bits that have those coarse edges. A left edge
  // is the code after the last fail and a right edge the code before the
  // first fail, which keeps a lucky pass inside the undecided zone from
  // moving either edge outward. A bit whose coarse edge is not the latest
  // cannot set the edge, because its own edge lies inside the latest one.
  logic [6:0] fine_left;
  logic [6:0] fine_right;

  assign fine_left  = clip_code($signed({2'b00, coarse_left_q}) - 9'sd7 + $signed({5'd0, strobe_fine_low_q}));
  assign fine_right = clip_code($signed({2'b00, coarse_right_q}) + $signed({5'd0, strobe_fine_high_q}));

  // The deskew arithmetic takes one bit a word cycle, in a scan of all the
  // bits, and the step decides in one more cycle. One copy of it is a
  // fraction of the logic that sixteen would be, and the scan adds Bits
  // cycles to the training.
  assign scan_bit  = scan_q[$clog2(Bits)-1:0];
  assign scan_done = scan_q[$clog2(Bits)];

  // Deskew from the dsk codes at which the bit's left edge crosses the
  // latest left edge and its right edge the latest right edge
  always_comb begin
    logic       left_fail_seen;
    logic       right_fail_seen;
    logic [4:0] left_code;
    logic [4:0] right_code;
    logic [5:0] sum;
    left_fail_seen  = bit_seen_q[scan_bit];
    right_fail_seen = bit_stop_q[scan_bit];
    left_code       = (!left_fail_seen || bit_low_q[scan_bit] == '0) ? 5'd0 : {1'b0, bit_low_q[scan_bit]} - 5'd1;
    right_code      = right_fail_seen ? {1'b0, bit_high_q[scan_bit]} + 5'd1 : 5'd0;
    sum             = {1'b0, left_code} + {1'b0, right_code} + 6'd1;
    dsk_trained     = 4'(sum >> 1);
    dsk_range_fail  = !left_fail_seen || right_code > 5'd15;
  end

  assign dsk_write = step_q == StDeskewCalc && !scan_done;

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  logic [10:0] phase_limit;
  phase_e      phase;
  logic [2:0]  phase_q;

  always_comb begin
    unique case (step_q)
      StGateStart, StGateCoarse, StGateFine, StGateSpan, StGateBack,
      StGatePlace:                                                     phase = PhGate;
      StStrobeCoarse, StStrobeMid, StStrobeFine, StStrobeCalc:         phase = PhStrobe;
      StDeskew, StDeskewCalc:                                          phase = PhDeskew;
      StVerify, StVerifyCheck:                                         phase = PhVerify;
      StDone:                                                          phase = PhDone;
      default:                                                         phase = PhIdle;
    endcase
    unique case (phase)
      PhGate:   phase_limit = GateLimit;
      PhStrobe: phase_limit = StrobeLimit;
      PhDeskew: phase_limit = DeskewLimit;
      default:  phase_limit = VerifyLimit;
    endcase
  end

  always_comb begin
    step_d               = step_q;
    gate_fail_d          = gate_fail_q;
    timeout_d            = timeout_q;
    bit_fail_d           = bit_fail_q;
    gate_pass_d          = gate_pass_q;
    retry_d              = retry_q;
    gate_first_d         = gate_first_q;
    gate_cycle_try_d     = gate_cycle_try_q;
    batch_low_d          = batch_low_q;
    batch_count_d        = batch_count_q;
    boundary_d           = boundary_q;
    span_two_d           = span_two_q;
    slope_d              = slope_q;
    slope_two_d          = slope_two_q;
    slope_known_d        = slope_known_q;
    slope_kept_d         = slope_kept_q;
    fine_low_d           = fine_low_q;
    fine_high_d          = fine_high_q;
    gate_code_trained_d  = gate_code_trained_q;
    gate_cycle_trained_d = gate_cycle_trained_q;
    coarse_left_d        = coarse_left_q;
    coarse_right_d       = coarse_right_q;
    edge_left_d          = edge_left_q;
    edge_right_d         = edge_right_q;
    strobe_fine_low_d    = strobe_fine_low_q;
    strobe_fine_high_d   = strobe_fine_high_q;
    sweep_start          = 1'b0;
    sweep_points         = '0;
    sweep_spacing        = SweepSpacing;
    sweep_two            = 1'b0;

    unique case (step_q)
      StIdle, StDone: begin
        if (start_i) begin
          step_d           = StGateStart;
          gate_fail_d      = 1'b0;
          timeout_d        = 1'b0;
          bit_fail_d       = '0;
          gate_pass_d      = '0;
          retry_d          = '0;
          slope_known_d    = 1'b0;
          gate_first_d     = start_gate_code_i;
          gate_cycle_try_d = start_gate_cycle_i;
          sweep_start      = 1'b1;
          sweep_points     = 6'd1;
          sweep_spacing    = GateSpacing;
          sweep_two        = 1'b1;
        end
      end

      // -------------------------------------------------------------- gate ---
      StGateStart: begin
        if (sw_done) begin
          if ((!late_ok_q[0] || late_q[0] > 4'd8) && retry_q != 2'd3) begin
            retry_d       = retry_q + 2'd1;
            sweep_start   = 1'b1;
            sweep_points  = 6'd1;
            sweep_spacing = GateSpacing;
            sweep_two     = 1'b1;
          end else if (!late_ok_q[0] || late_q[0] > 4'd8) begin
            step_d      = StDone;
            gate_fail_d = 1'b1;
            bit_fail_d  = '1;
          end else if (move_next && (!move_ok || gate_pass_q == GatePasses - 3'd1)) begin
            step_d      = StDone;
            gate_fail_d = 1'b1;
            bit_fail_d  = '1;
          end else if (move_next) begin
            gate_pass_d      = gate_pass_q + 3'd1;
            gate_first_d     = move_code;
            gate_cycle_try_d = move_cycle;
            sweep_start      = 1'b1;
            sweep_points     = 6'd1;
            sweep_spacing    = GateSpacing;
            sweep_two        = 1'b1;
          end else begin
            step_d        = StGateCoarse;
            batch_low_d   = batch_low_next;
            batch_count_d = batch_count_next;
            sweep_start   = 1'b1;
            sweep_points  = {3'd0, batch_count_next};
            sweep_spacing = GateSpacing;
            sweep_two     = 1'b1;
          end
        end
      end

      StGateCoarse: begin
        if (sw_done) begin
          if (!bracket_ok) begin
            step_d      = StDone;
            gate_fail_d = 1'b1;
            bit_fail_d  = '1;
          end else begin
            step_d        = StGateFine;
            boundary_d    = bracket_j;
            span_two_d    = bracket_two;
            slope_kept_d  = !bracket_second;
            fine_low_d    = bracket_low;
            fine_high_d   = bracket_high;
            sweep_start   = 1'b1;
            sweep_points  = bracket_second ? 6'd6 : 6'd3;
            sweep_spacing = GateSpacing;
            sweep_two     = 1'b1;
          end
        end
      end

      StGateFine: begin
        if (sw_done) step_d = StGateSpan;
      end

      StGateSpan: step_d = StGateBack;
      StGateBack: step_d = StGatePlace;

      StGatePlace: begin
        if (place_ok && !slope_kept_q) begin
          slope_d       = place_span_q;
          slope_two_d   = place_two_q;
          slope_known_d = 1'b1;
        end
        if (!place_ok || (!place_done && gate_pass_q == GatePasses - 3'd1)) begin
          step_d      = StDone;
          gate_fail_d = 1'b1;
          bit_fail_d  = '1;
        end else if (place_done) begin
          step_d               = StStrobeCoarse;
          coarse_left_d        = '0;
          coarse_right_d       = '0;
          gate_code_trained_d  = place_code[5:0];
          gate_cycle_trained_d = gate_cycle_try_q;
          sweep_start          = 1'b1;
          sweep_points         = 6'd16;
        end else begin
          step_d           = StGateStart;
          gate_pass_d      = gate_pass_q + 3'd1;
          gate_first_d     = place_next[5:0];
          gate_cycle_try_d = place_cycle;
          sweep_start      = 1'b1;
          sweep_points     = 6'd1;
          sweep_spacing    = GateSpacing;
          sweep_two        = 1'b1;
        end
      end

      // ------------------------------------------------------------ strobe ---
      StStrobeCoarse: begin
        if (result_valid && |first_pass) coarse_left_d  = {k_result[3:0], 3'b100};
        if (result_valid && |r2_pass_q)  coarse_right_d = {k_result[3:0], 3'b100};
        if (sw_done) step_d = StStrobeMid;
      end

      // A bit with no coarse pass fails
      StStrobeMid: begin
        bit_fail_d = bit_fail_q | ~bit_seen_q;
        if (&bit_fail_d) begin
          step_d = StDone;
        end else begin
          step_d             = StStrobeFine;
          strobe_fine_low_d  = '0;
          strobe_fine_high_d = '0;
          sweep_start        = 1'b1;
          sweep_points       = 6'd16;
        end
      end

      StStrobeFine: begin
        if (result_valid) begin
          if (k_result < 6'd8) begin
            if (|(~r2_pass_q & bit_at_left_q)) strobe_fine_low_d = k_result[3:0] + 4'd1;
          end else begin
            if (|(r2_pass_q & bit_at_right_q & ~bit_stop_q)) strobe_fine_high_d = k_result[3:0] - 4'd7;
          end
        end
        if (sw_done) step_d = StStrobeCalc;
      end

      StStrobeCalc: begin
        step_d       = StDeskew;
        edge_left_d  = fine_left;
        edge_right_d = fine_right;
        sweep_start  = 1'b1;
        sweep_points = 6'd32;
      end

      // ------------------------------------------------------------ deskew ---
      StDeskew: begin
        if (sw_done) step_d = StDeskewCalc;
      end

      StDeskewCalc: begin
        if (!scan_done) begin
          bit_fail_d[scan_bit] = bit_fail_q[scan_bit] | dsk_range_fail;
        end else if (&bit_fail_q) begin
          step_d = StDone;
        end else begin
          step_d       = StVerify;
          sweep_start  = 1'b1;
          sweep_points = 6'd2;
        end
      end

      // ------------------------------------------------------------ verify ---
      StVerify: begin
        if (sw_done) step_d = StVerifyCheck;
      end

      StVerifyCheck: begin
        bit_fail_d = bit_fail_q | bit_seen_q;
        step_d     = StDone;
      end

      default: step_d = StIdle;
    endcase

    // Every phase ends on its own limit, with every bit flagged
    if (phase != PhIdle && phase != PhDone && phase_q == phase && phase_timer_q >= phase_limit) begin
      step_d      = StDone;
      timeout_d   = 1'b1;
      bit_fail_d  = '1;
      sweep_start = 1'b0;
    end
  end

  // ==========================================================================
  // Registers
  // ==========================================================================

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      step_q      <= StIdle;
      gate_fail_q <= 1'b0;
      timeout_q   <= 1'b0;
      bit_fail_q  <= '0;
    end else begin
      step_q      <= step_d;
      gate_fail_q <= gate_fail_d;
      timeout_q   <= timeout_d;
      bit_fail_q  <= bit_fail_d;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      gate_pass_q          <= '0;
      retry_q              <= '0;
      gate_first_q         <= '0;
      gate_cycle_try_q     <= '0;
      batch_low_q          <= '0;
      batch_count_q        <= '0;
      boundary_q           <= '0;
      span_two_q           <= 1'b0;
      slope_q              <= '0;
      slope_two_q          <= 1'b0;
      slope_known_q        <= 1'b0;
      slope_kept_q         <= 1'b0;
      fine_low_q           <= '0;
      fine_high_q          <= '0;
      gate_code_trained_q  <= 6'd32;
      gate_cycle_trained_q <= 5'd17;
    end else begin
      gate_pass_q          <= gate_pass_d;
      retry_q              <= retry_d;
      gate_first_q         <= gate_first_d;
      gate_cycle_try_q     <= gate_cycle_try_d;
      batch_low_q          <= batch_low_d;
      batch_count_q        <= batch_count_d;
      boundary_q           <= boundary_d;
      span_two_q           <= span_two_d;
      slope_q              <= slope_d;
      slope_two_q          <= slope_two_d;
      slope_known_q        <= slope_known_d;
      slope_kept_q         <= slope_kept_d;
      fine_low_q           <= fine_low_d;
      fine_high_q          <= fine_high_d;
      gate_code_trained_q  <= gate_code_trained_d;
      gate_cycle_trained_q <= gate_cycle_trained_d;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      start_dqs_q    <= 7'd44;
      coarse_left_q  <= '0;
      coarse_right_q <= '0;
      strobe_fine_low_q  <= '0;
      strobe_fine_high_q <= '0;
      edge_left_q    <= '0;
      edge_right_q   <= '0;
    end else begin
      if (start_i && (step_q == StIdle || step_q == StDone)) start_dqs_q <= start_dqs_code_i;
      coarse_left_q  <= coarse_left_d;
      coarse_right_q <= coarse_right_d;
      strobe_fine_low_q  <= strobe_fine_low_d;
      strobe_fine_high_q <= strobe_fine_high_d;
      edge_left_q    <= edge_left_d;
      edge_right_q   <= edge_right_d;
    end
  end

  // The deskew scan restarts on entry to its step
  always_ff @(posedge clk_i) begin
    if (!rst_ni)                     scan_q <= '0;
    else if (step_q == StDeskewCalc) scan_q <= scan_q + 1'b1;
    else                             scan_q <= '0;
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      phase_timer_q <= '0;
      cycles_q      <= '0;
    end else begin
      if (step_q == StIdle || step_q == StDone) begin
        phase_timer_q <= '0;
        if (start_i) cycles_q <= '0;
      end else begin
        phase_timer_q <= (phase_q != 3'(phase)) ? 11'd0 : phase_timer_q + 1'b1;
        if (cycles_q != '1) cycles_q <= cycles_q + 1'b1;
      end
    end
  end

  // ==========================================================================
  // Status
  // ==========================================================================

  always_ff @(posedge clk_i) begin
    if (!rst_ni) phase_q <= PhIdle;
    else         phase_q <= phase;
  end

  assign phase_o     = phase_q;
  assign busy_o      = step_q != StIdle && step_q != StDone;
  assign done_o      = step_q == StDone;
  assign gate_fail_o = gate_fail_q;
  assign timeout_o   = timeout_q;
  assign bit_fail_o  = bit_fail_q;
  assign fail_o      = step_q == StDone && (gate_fail_q || timeout_q || |bit_fail_q);
  assign cycles_o    = cycles_q;

endmodule
