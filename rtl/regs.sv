// ============================================================================
// regs.sv : register bus for codes, status and counts
// ============================================================================

module regs #(
  parameter int unsigned Bits   = 16,
  parameter int unsigned CountW = 16
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,

  input  logic                   reg_we_i,
  input  logic [7:0]             reg_addr_i,
  input  logic [31:0]            reg_wdata_i,
  output logic [31:0]            reg_rdata_o,

  input  logic                   busy_i,
  input  logic                   done_i,
  input  logic                   fail_i,
  input  logic                   gate_fail_i,
  input  logic                   timeout_i,
  input  logic                   asleep_i,
  input  logic [2:0]             phase_i,
  input  logic [Bits-1:0]        bit_fail_i,
  input  logic [10:0]            cycles_i,
  input  logic [6:0]             dqs_code_i,
  input  logic [5:0]             gate_code_i,
  input  logic [4:0]             gate_cycle_i,
  input  logic [Bits*4-1:0]      dsk_i,
  input  logic [15:0]            prbs_gen_i,
  input  logic [Bits*CountW-1:0] prbs_errors_i,

  output logic                   train_start_o,
  output logic                   pd_req_o,
  output logic                   prbs_clear_o,
  output logic                   prbs_enable_o,
  output logic                   prbs_step_o,
  output logic                   ovr_codes_we_o,
  output logic [1:0]             ovr_dsk_we_o,
  output logic [6:0]             ovr_dqs_code_o,
  output logic [5:0]             ovr_gate_code_o,
  output logic [4:0]             ovr_gate_cycle_o,
  output logic [Bits*4-1:0]      ovr_dsk_o,
  output logic [5:0]             start_gate_code_o,
  output logic [4:0]             start_gate_cycle_o,
  output logic [6:0]             start_dqs_code_o,
  output logic [15:0]            idle_limit_o
);

  // --------------------------------------------------------------------------
  // Map
  // --------------------------------------------------------------------------

  localparam logic [7:0] AddrCtrl       = 8'h00;
  localparam logic [7:0] AddrStatus     = 8'h04;
  localparam logic [7:0] AddrBitFail    = 8'h08;
  localparam logic [7:0] AddrCycles     = 8'h0C;
  localparam logic [7:0] AddrCodes      = 8'h10;
  localparam logic [7:0] AddrDskLow     = 8'h14;
  localparam logic [7:0] AddrDskHigh    = 8'h18;
  localparam logic [7:0] AddrTrainStart = 8'h1C;
  localparam logic [7:0] AddrIdle       = 8'h20;
  localparam logic [7:0] AddrPrbsGen    = 8'h24;
  localparam logic [7:0] AddrPrbsErr    = 8'h40;

  localparam int unsigned HalfDsk = Bits * 2;

  logic write_ctrl;
  logic write_codes;
  logic write_dsk_low;
  logic write_dsk_high;

  assign write_ctrl     = reg_we_i && reg_addr_i == AddrCtrl;
  assign write_codes    = reg_we_i && reg_addr_i == AddrCodes;
  assign write_dsk_low  = reg_we_i && reg_addr_i == AddrDskLow;
  assign write_dsk_high = reg_we_i && reg_addr_i == AddrDskHigh;

  // --------------------------------------------------------------------------
  // Control
  // --------------------------------------------------------------------------

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      train_start_o <= 1'b0;
      prbs_clear_o  <= 1'b0;
      prbs_step_o   <= 1'b0;
      pd_req_o      <= 1'b0;
      prbs_enable_o <= 1'b0;
    end else begin
      train_start_o <= write_ctrl && reg_wdata_i[0];
      prbs_clear_o  <= write_ctrl && reg_wdata_i[2];
      prbs_step_o   <= reg_we_i && reg_addr_i == AddrPrbsGen;
      if (write_ctrl) begin
        pd_req_o      <= reg_wdata_i[1];
        prbs_enable_o <= reg_wdata_i[3];
      end
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      start_gate_code_o  <= 6'd32;
      start_gate_cycle_o <= 5'd17;
      start_dqs_code_o   <= 7'd44;
      idle_limit_o       <= '0;
    end else if (reg_we_i) begin
      if (reg_addr_i == AddrTrainStart) begin
        start_gate_code_o  <= reg_wdata_i[5:0];
        start_gate_cycle_o <= reg_wdata_i[12:8];
        start_dqs_code_o   <= reg_wdata_i[22:16];
      end
      if (reg_addr_i == AddrIdle) idle_limit_o <= reg_wdata_i[15:0];
    end
  end

  // --------------------------------------------------------------------------
  // Code overrides
  // --------------------------------------------------------------------------

  // An override passes straight to the sequencer, which holds it until the
  // gate is closed and training is idle; one copy of it is kept, there.
  assign ovr_codes_we_o   = write_codes;
  assign ovr_dsk_we_o     = {write_dsk_high, write_dsk_low};
  assign ovr_dqs_code_o   = reg_wdata_i[6:0];
  assign ovr_gate_code_o  = reg_wdata_i[13:8];
  assign ovr_gate_cycle_o = reg_wdata_i[20:16];
  assign ovr_dsk_o        = {2{reg_wdata_i[HalfDsk-1:0]}};

  // --------------------------------------------------------------------------
  // Read data
  // --------------------------------------------------------------------------

  logic [31:0] read_value;

  always_comb begin
    read_value = '0;
    unique case (reg_addr_i)
      AddrCtrl:       read_value = {28'd0, prbs_enable_o, 1'b0, pd_req_o, 1'b0};
      AddrStatus:     read_value = {21'd0, phase_i, 2'd0, asleep_i, timeout_i, gate_fail_i,
                                    fail_i, done_i, busy_i};
      AddrBitFail:    read_value = 32'(bit_fail_i);
      AddrCycles:     read_value = {21'd0, cycles_i};
      AddrCodes:      read_value = {11'd0, gate_cycle_i, 2'd0, gate_code_i, 1'b0, dqs_code_i};
      AddrDskLow:     read_value = 32'(dsk_i[HalfDsk-1:0]);
      AddrDskHigh:    read_value = 32'(dsk_i[2*HalfDsk-1:HalfDsk]);
      AddrTrainStart: read_value = {9'd0, start_dqs_code_o, 3'd0, start_gate_cycle_o,
                                    2'd0, start_gate_code_o};
      AddrIdle:       read_value = {16'd0, idle_limit_o};
      AddrPrbsGen:    read_value = {16'd0, prbs_gen_i};
      default: begin
        for (int i = 0; i < int'(Bits); i++) begin
          if (reg_addr_i == AddrPrbsErr + 8'(4*i)) read_value = 32'(prbs_errors_i[CountW*i +: CountW]);
        end
      end
    endcase
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) reg_rdata_o <= '0;
    else         reg_rdata_o <= read_value;
  end

endmodule
