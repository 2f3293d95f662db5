// ============================================================================
// byte_model.sv : strobe path, gate and 16 DQ bits in real numbers
// ============================================================================
`timescale 1ps/1fs

module byte_model
  import model_pkg::*;
(
  input  logic         pd_n,
  input  logic         gate_en,
  input  logic [5:0]   gate_code,
  input  logic         gate_clr,
  input  logic [6:0]   dqs_code,
  input  logic [63:0]  dsk,
  input  logic [2:0]   phase,
  input  logic [1:0]   dqs_pad,
  output logic [127:0] q,
  output logic         clk_div4,
  output logic         gate_open
);

  localparam logic [1:0] PadLow   = 2'd0;
  localparam logic [1:0] PadHigh  = 2'd1;
  localparam logic [1:0] PadFloat = 2'd2;
  localparam logic [2:0] PhaseGate = 3'd1;
  localparam logic [2:0] PhaseStrobe = 3'd2;

  logic gate_delayed;
  real  gate_en_rise_t;
  real  gate_delayed_rise_t;
  real  pd_rise_t;
  logic [1:0] strobe;

  bit   passing;
  int   close_count;
  int   edges;
  int   edges_after_fall;
  bit   close_pending;
  int   open_burst;
  bit   strobe_lost;

  bit   rise_sample [16][4];
  bit   fall_sample [16][4];

  initial begin
    q            = '0;
    clk_div4     = 1'b0;
    gate_open    = 1'b0;
    gate_delayed = 1'b0;
    passing      = 1'b0;
    close_count  = 0;
    pd_rise_t    = -1.0e9;
    edges        = 0;
    close_pending = 1'b0;
    open_burst   = -1;
    strobe_lost  = 1'b0;
  end

  function automatic bit placed();
    return phase >= PhaseStrobe;
  endfunction

  // ==========================================================================
  // DQ at a sampler input
  // ==========================================================================

  function automatic bit data_bit(input int b, input int i, input int j);
    if (j < 0 || j >= burst_bits[b] || stuck_low[i]) return 1'b0;
    return burst_data[b][i][j];
  endfunction

  // Crossing of the boundary into bit j, or -1e9 when the bit does not change
  function automatic real crossing(input int b, input int i, input int j);
    bit previous;
    bit following;
    previous = data_bit(b, i, j - 1);
    following  = data_bit(b, i, j);
    if (previous == following) return -1.0e9;
    return j * ui_ps + (following ? pwd_ps[i] : -pwd_ps[i]);
  endfunction

  // Bit value at time t. Within the undecided zone around a crossing the
  // sampler takes the old or the new bit by a fixed-seed draw.
  function automatic bit sample(input int b, input int i, input real t);
    real base;
    real u;
    real guard;
    int  j;
    bit  value;
    base  = trace_skew_ps[i] + extra_skew_ps[i] + data_insertion_ps + deskew_ps[dsk[4*i +: 4]];
    u     = t - burst_t0[b] - base;
    guard  = (ui_ps - eye_width_ps) / 2.0;
    j     = int'($floor(u / ui_ps));
    value = data_bit(b, i, j);
    if (crossing(b, i, j + 1) > -1.0e8 && u >= crossing(b, i, j + 1)) value = data_bit(b, i, j + 1);
    if (crossing(b, i, j) > -1.0e8 && u < crossing(b, i, j))          value = data_bit(b, i, j - 1);
    for (int k = j; k <= j + 1; k++) begin
      if (crossing(b, i, k) > -1.0e8 && abs_real(u - crossing(b, i, k)) < guard) begin
        value = coin() ? data_bit(b, i, k) : data_bit(b, i, k - 1);
      end
    end
    return value;
  endfunction

  // ==========================================================================
  // Assertions on the codes and power
  // ==========================================================================

  always @(dqs_code or gate_code or dsk) begin
    if (gate_open || passing) violation("codes moved while the gate is open");
  end

  always @(posedge pd_n) pd_rise_t = $realtime;

  always @(posedge gate_en) begin
    if (!pd_n) violation("gate_en raised in power-down");
  end

  // ==========================================================================
  // Delayed gate_en
  // ==========================================================================

  always @(gate_en) begin
    automatic logic value = gate_en;
    automatic real  delay = gate_insertion_ps + gate_code_ps[gate_code];
    automatic real  start = $realtime;
    fork
      begin
        #(delay);
        if (value) begin
          gate_en_rise_t      = start;
          gate_delayed_rise_t = $realtime;
        end
        gate_delayed = value;
        if (value) arm();
      end
    join_none
  end

  function automatic void open_gate();
    passing          = 1'b1;
    gate_open        = 1'b1;
    edges            = 0;
    edges_after_fall = 0;
    close_pending    = 1'b0;
    open_burst       = current_burst;
    strobe_lost      = 1'b0;
    if (current_burst >= 0) burst_gate_en_t[current_burst] = gate_en_rise_t;
    if (placed() && current_burst >= 0) begin
      automatic real t0 = burst_t0[current_burst];
      if ($realtime < t0 - PreamblePs || $realtime > t0 - 100.0) begin
        violation($sformatf("gate opened %0.1f ps from the first edge, outside the preamble", $realtime - t0));
      end
      check_eyes();
    end
  endfunction

  // The gate stops passing edges at once, but gate_open and the divider reset
  // follow the last passed guard down the strobe line.
  task automatic close_gate(input bit forced);
    automatic int  count = close_count + 1;
    automatic real delay = strobe_insertion_ps + strobe_line_ps[dqs_code];
    if (!passing) return;
    passing       = 1'b0;
    close_pending = 1'b0;
    edges         = 0;
    close_count   = count;
    if (forced) begin
      gate_open = 1'b0;
      clk_div4  = 1'b0;
    end else begin
      fork
        begin
          #(delay);
          if (close_count == count && !passing) gate_open = 1'b0;
        end
      join_none
    end
    if (placed() && open_burst >= 0) begin
      automatic real t0  = burst_t0[open_burst];
      automatic real end_data = t0 + ui_ps * burst_bits[open_burst];
      if (forced) begin
        violation("placed gate closed only by the clear");
      end else if ($realtime <= end_data || $realtime > end_data + 8.0 * ui_ps) begin
        violation($sformatf("gate closed %0.1f ps following the data, outside the toggling postamble",
                            $realtime - end_data));
      end
    end
  endtask

  function automatic void arm();
    if (passing || gate_clr || !pd_n) return;
    if (strobe == PadLow) begin
      open_gate();
    end else if (strobe == PadFloat) begin
      violation("gate armed on an undriven strobe");
      open_gate();
    end
  endfunction

  function automatic void check_eyes();
    real low;
    real high;
    for (int i = 0; i < 16; i++) begin
      // Edges are judged at deskew code 0, where strobe centring must find
      // them; a deskew sweep moves an eye past the line on purpose.
      if (eye_check[i] && !stuck_low[i]) begin
        eye_window(i, 0, low, high);
        if (low <= strobe_line_ps[0] || high >= strobe_line_ps[127]) begin
          violation($sformatf("bit %0d eye edge outside the strobe codes", i));
        end
      end
    end
  endfunction

  // ==========================================================================
  // Strobe through the gate
  // ==========================================================================

  always @(posedge gate_clr or negedge pd_n) begin
    close_gate(1'b1);
  end

  always @(dqs_pad or pd_n) begin
    automatic logic [1:0] last = strobe;
    automatic bit ready = pd_n && ($realtime - pd_rise_t >= WakePs);
    strobe = (dqs_pad == PadFloat || !ready) ? PadFloat : dqs_pad;

    // a burst starts
    if (last == PadFloat && dqs_pad == PadLow) begin
      if (!ready) violation("read burst in power-down or inside t_wake");
      if (passing || gate_open || edges != 0 || clk_div4) violation("dividers not in reset previous the preamble");
    end

    if (strobe != last) begin
      if (strobe == PadFloat && passing && !strobe_lost) begin
        violation("strobe edge through the gate while DQS is undriven");
        strobe_lost = 1'b1;
      end else if (strobe == PadHigh && passing && last == PadLow) begin
        rising_edge();
      end else if (strobe == PadLow) begin
        if (passing && last == PadHigh) falling_edge();
        if (!passing && gate_delayed) arm();
      end
    end
  end

  function automatic real root_time();
    return $realtime + strobe_insertion_ps + strobe_line_ps[dqs_code];
  endfunction

  task automatic rising_edge();
    automatic int  r    = edges;
    automatic real root = root_time();
    automatic int  b    = open_burst;
    if (b < 0) return;
    if (r == 0) burst_first_edge[b] = int'(($realtime - burst_t0[b]) / (2.0 * ui_ps));

    // div4 and the demux, which hands on the group before this edge's sample
    if (r % 4 == 0) begin
      automatic logic [127:0] group = q;
      if (r >= 4) begin
        for (int i = 0; i < 16; i++) begin
          for (int k = 0; k < 4; k++) begin
            group[8*i + k]     = rise_sample[i][k];
            group[8*i + 4 + k] = fall_sample[i][k];
          end
        end
      end
      fork
        begin
          #(root - $realtime);
          clk_div4 = !div4_dead;
          #(q_delay_ps);
          q = group;
        end
      join_none
    end else if (r % 4 == 2) begin
      fork
        begin
          #(root - $realtime);
          clk_div4 = 1'b0;
        end
      join_none
    end

    for (int i = 0; i < 16; i++) begin
      rise_sample[i][r % 4] = sample(b, i, root + spine_ps[slice_of(i)] + aperture_ps);
    end

    // close count once the delayed gate_en has fallen
    if (!gate_delayed) begin
      edges_after_fall++;
      if (edges_after_fall >= gate_close_edges && r % 4 == 3) close_pending = 1'b1;
    end
    edges = r + 1;
  endtask

  task automatic falling_edge();
    automatic int  r    = edges - 1;
    automatic real root = root_time() + strobe_duty_ps;
    automatic int  b    = open_burst;
    if (r >= 0 && b >= 0) begin
      for (int i = 0; i < 16; i++) begin
        fall_sample[i][r % 4] = sample(b, i, root + spine_ps[slice_of(i)] + aperture_ps);
      end
    end
    if (close_pending) close_gate(1'b0);
  endtask

endmodule
