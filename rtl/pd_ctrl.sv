// ============================================================================
// pd_ctrl.sv : power-down entry and exit
// ============================================================================

module pd_ctrl #(
  parameter int unsigned QuietCycles = 8,
  parameter int unsigned IdleW       = 16
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             pd_req_i,
  input  logic [IdleW-1:0] idle_limit_i,
  input  logic             read_issued_i,
  input  logic             busy_i,
  input  logic             wake_req_i,
  output logic             pd_n_o,
  output logic             ready_o,
  output logic             asleep_o
);

  typedef enum logic [1:0] {
    StOn    = 2'd0,
    StQuiet = 2'd1,
    StDown  = 2'd2
  } state_e;

  localparam int unsigned CountW = $clog2(QuietCycles + 1);

  state_e            state_q, state_d;
  logic [CountW-1:0] count_q, count_d;
  logic [IdleW-1:0]  idle_q;
  logic              idle_hit;
  logic              want_down;

  // --------------------------------------------------------------------------
  // Idle counter
  // --------------------------------------------------------------------------

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      idle_q <= '0;
    end else if (read_issued_i || busy_i || state_q == StDown) begin
      idle_q <= '0;
    end else if (idle_q != '1) begin
      idle_q <= idle_q + 1'b1;
    end
  end

  assign idle_hit  = (idle_limit_i != '0) && (idle_q >= idle_limit_i);
  assign want_down = (pd_req_i || idle_hit) && !wake_req_i;

  // --------------------------------------------------------------------------
  // State machine
  // --------------------------------------------------------------------------

  // Entry waits QuietCycles with no gate, read or open gate, because the
  // analog gate lags gate_en by up to a few word cycles.
  always_comb begin
    state_d = state_q;
    count_d = count_q;

    unique case (state_q)
      StOn: begin
        count_d = '0;
        if (want_down && !busy_i && !read_issued_i) state_d = StQuiet;
      end

      StQuiet: begin
        if (!want_down || busy_i || read_issued_i) begin
          state_d = StOn;
        end else if (count_q == CountW'(QuietCycles)) begin
          state_d = StDown;
        end else begin
          count_d = count_q + 1'b1;
        end
      end

      // A read leaves power-down in the word cycle that issues it: pd_n
      // rises with the command, and the burst comes a read latency (16 word
      // cycles, 25.6 ns) later, far beyond t_wake.
      StDown: begin
        count_d = '0;
        if (wake_req_i && !pd_req_i) state_d = StOn;
      end

      default: state_d = StOn;
    endcase
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q <= StOn;
      count_q <= '0;
    end else begin
      state_q <= state_d;
      count_q <= count_d;
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      pd_n_o <= 1'b1;
    end else begin
      pd_n_o <= state_d != StDown;
    end
  end

  assign ready_o  = state_q == StOn || (state_q == StDown && !pd_req_i);
  assign asleep_o = state_q == StDown;

endmodule
