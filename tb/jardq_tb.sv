// ============================================================================
// jardq_tb.sv : self-checking logic bench around the byte models
// ============================================================================
`timescale 1ps/1fs

module jardq_tb;
  import model_pkg::*;

  // ==========================================================================
  // Bench constants
  // ==========================================================================

  localparam int  TrainLimit = 1250;   // cycles, 2 us
  localparam real CentreTol  = 8.0;    // ps, 0.08 UI
  localparam int  Settle     = 60;     // cycles for reads to drain

  localparam int  SweepCodes [6] = '{0, 16, 32, 48, 60, 63};
  localparam int  SweepFirst = -350;   // ps of gate start against the first data edge
  localparam int  SweepLast  = 1450;
  localparam int  SweepStep  = 50;

  localparam logic [7:0] RegCtrl       = 8'h00;
  localparam logic [7:0] RegStatus     = 8'h04;
  localparam logic [7:0] RegBitFail    = 8'h08;
  localparam logic [7:0] RegCodes      = 8'h10;
  localparam logic [7:0] RegDskLow     = 8'h14;
  localparam logic [7:0] RegDskHigh    = 8'h18;
  localparam logic [7:0] RegTrainStart = 8'h1C;
  localparam logic [7:0] RegIdle       = 8'h20;
  localparam logic [7:0] RegPrbsErr    = 8'h40;

  // ==========================================================================
  // Logic and models
  // ==========================================================================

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
  logic [1:0]   dqs_pad;

  // The clock stops at the end so that the run ends without a $finish banner
  bit running = 1'b1;

  initial while (running) #800 clk = ~clk;

  jardq_ctrl dut (
    .clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .pd_req, .rd_req, .rd_words,
    .rd_ready, .rx_word, .rx_valid, .train_busy, .train_done, .train_fail, .train_phase,
    .dram_rd, .dram_words, .dram_train, .pd_n, .gate_en, .gate_code, .gate_clr, .dqs_code,
    .dsk, .q, .clk_div4, .gate_open
  );

  dram_model u_dram (
    .clk, .rd (dram_rd), .words (dram_words), .train (dram_train), .dqs_pad
  );

  byte_model u_byte (
    .pd_n, .gate_en, .gate_code, .gate_clr, .dqs_code, .dsk, .phase (train_phase), .dqs_pad,
    .q, .clk_div4, .gate_open
  );

  // ==========================================================================
  // Case bookkeeping
  // ==========================================================================

  int    failures;
  int    cases;
  bit    case_bad;
  string case_note;
  int    cycle;

  always @(posedge clk) cycle++;

  function automatic void check(input bit condition, input string message);
    if (!condition) begin
      case_bad = 1'b1;
      $display("  check failed: %s", message);
    end
  endfunction

  function automatic void finish_case(input string name);
    check(violations == 0, $sformatf("%0d model assertions", violations));
    cases++;
    if (case_bad) failures++;
    $display("case %-22s %s  %s", name, case_bad ? "FAIL" : "pass", case_note);
  endfunction

  // ==========================================================================
  // Bus and sequences
  // ==========================================================================

  task automatic reg_write(input logic [7:0] addr, input logic [31:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [7:0] addr, output logic [31:0] data);
    @(negedge clk);
    reg_addr = addr;
    @(negedge clk);
    data = reg_rdata;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic start_case(input string corner_file);
    load_params(corner_file);
    reset_case();
    u_dram.restart();
    case_bad  = 1'b0;
    case_note = "";
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    pd_req    = 1'b0;
    rd_req    = 1'b0;
    rd_words  = 3'd1;
    wait_cycles(4);
    @(negedge clk);
    rst_n = 1'b1;
    wait_cycles(2);
    violations = 0;
  endtask

  // Cold training; returns the cycles it took or -1 when it never ends
  int trace_fd;
  int pending_code [$];

  task automatic train(output int took);
    int start;
    reg_write(RegCtrl, 32'h1);
    start = cycle;
    while (!train_done && cycle - start < TrainLimit + 200) @(posedge clk);
    took = train_done ? int'(dut.u_train_seq.cycles_o) : -1;
    wait_cycles(Settle);
  endtask

  // Trace of every sweep point
  always @(posedge clk) begin
    if (trace_fd != 0 && dut.u_train_seq.sw_apply) begin
      unique case (dut.u_train_seq.step_q)
        dut.u_train_seq.StGateStart, dut.u_train_seq.StGateCoarse, dut.u_train_seq.StGateFine:
          pending_code.push_back(int'(dut.u_train_seq.point_gate_code));
        dut.u_train_seq.StDeskew:
          pending_code.push_back(int'(dut.u_train_seq.point_dsk_all));
        default:
          pending_code.push_back(int'(dut.u_train_seq.point_dqs));
      endcase
    end
    if (trace_fd != 0 && dut.u_train_seq.result_valid && pending_code.size() > 0) begin
      $fdisplay(trace_fd, "%0d,%0d,%0d,%0d,%0d", int'(dut.u_train_seq.cycles_o), int'(train_phase),
                pending_code.pop_front(), $countones(dut.u_train_seq.r2_pass_q),
                int'(dut.u_train_seq.late_cycles));
    end
  end

  // Event log for +verbose runs
  bit verbose;

  always @(posedge clk) begin
    if (verbose && dut.word_valid) begin
      $display("%0.1f word %04h %04h %04h", $realtime, dut.word[15:0], dut.word[31:16], dut.word[95:80]);
    end
    if (verbose && dut.u_train_seq.result_valid) begin
      $display("%0.1f result late %0d ok %0d pass %04h", $realtime, dut.u_train_seq.late_cycles,
               dut.u_train_seq.late_ok, dut.u_train_seq.r2_pass_q);
    end
  end

  int last_step;

  always @(posedge clk) begin
    if (verbose && int'(dut.u_train_seq.step_q) != last_step) $display("%0.1f step %0d  issued %0d applied %0d results %0d closed %0d", $realtime,
                          dut.u_train_seq.step_q, dut.u_train_seq.sw_issued_q, dut.u_train_seq.sw_applied_q,
                          dut.u_train_seq.sw_results_q, dut.u_train_seq.sw_closed_q);
    last_step = int'(dut.u_train_seq.step_q);
  end

  always @(posedge gate_open) begin
    if (verbose && current_burst >= 0) begin
      $display("%0.1f open, burst %0d, %0.1f ps from its first edge, gate code %0d", $realtime,
               current_burst, $realtime - burst_t0[current_burst], gate_code);
    end
  end

  // Worst distance of a trained bit from its eye centre, in ps
  function automatic real centre_error(input logic [15:0] skip, output int worst_bit);
    real worst;
    real low;
    real high;
    real err;
    worst     = 0.0;
    worst_bit = -1;
    for (int i = 0; i < 16; i++) begin
      if (!skip[i]) begin
        eye_window(i, int'(dsk[4*i +: 4]), low, high);
        err = abs_real(strobe_line_ps[dqs_code] - (low + high) / 2.0);
        if (err > worst) begin
          worst     = err;
          worst_bit = i;
        end
      end
    end
    return worst;
  endfunction

  function automatic real gate_lead();
    int b;
    b = (burst_count - 1) % Ring;
    if (b < 0 || burst_gate_en_t[b] < 0.0) return -1.0;
    return burst_t0[b] - PreamblePs - burst_gate_en_t[b];
  endfunction

  // Start gate cycle 17 with code g lands late by this much
  function automatic real tdqsck_for(input int code, input real late_ps);
    return gate_insertion_ps + gate_code_ps[code] - late_ps;
  endfunction

  // Training and the checks every trained case makes
  task automatic trained_checks(input logic [15:0] expect_fail, output int took);
    int   worst_bit;
    real  err;
    train(took);
    check(took >= 0, "training never ended");
    check(took <= TrainLimit, $sformatf("training took %0d cycles", took));
    check(train_fail == (expect_fail != '0), $sformatf("train_fail = %0b", train_fail));
    check(dut.u_train_seq.bit_fail_o == expect_fail,
          $sformatf("bit_fail = %04h, expected %04h", dut.u_train_seq.bit_fail_o, expect_fail));
    err = centre_error(expect_fail, worst_bit);
    check(err <= CentreTol, $sformatf("bit %0d sampled %0.1f ps from its eye centre", worst_bit, err));
    case_note = $sformatf("cycles %0d  dqs %0d  gate %0d/%0d  worst centre %0.1f ps (bit %0d)",
                          took, dqs_code, dut.u_train_seq.gate_cycle_o, gate_code, err, worst_bit);
  endtask

  // The edge of the last command to the DRAM, pd_n with it and one edge
  // before, and the cycle in which the core last asked for a read
  int cmd_cycle;
  bit cmd_pd_n;
  bit cmd_pd_n_before;
  bit last_pd_n;
  int read_asked;

  always @(posedge clk) begin
    #1;
    if (dram_rd) begin
      cmd_cycle       = cycle;
      cmd_pd_n        = pd_n;
      cmd_pd_n_before = last_pd_n;
    end
    last_pd_n = pd_n;
  end

  // One core read of n words, checked against the burst the DRAM sent
  task automatic core_read(input int words, output bit good);
    int b;
    int got;
    int start;
    good = 1'b1;
    @(negedge clk);
    rd_req     = 1'b1;
    rd_words   = 3'(words);
    start      = cycle;
    read_asked = cycle;
    while (!rd_ready && cycle - start < 40) @(negedge clk);
    @(negedge clk);
    rd_req = 1'b0;
    b      = burst_count;
    got    = 0;
    start  = cycle;
    while (got < words && cycle - start < 60) begin
      @(posedge clk);
      #1;
      if (rx_valid) begin
        for (int i = 0; i < 16; i++) begin
          if (rx_word[16*i +: 16] != (stuck_low[i] ? 16'd0 : burst_data[b % Ring][i][16*got +: 16])) good = 1'b0;
        end
        got++;
      end
    end
    wait_cycles(8);
    if (rx_valid) got++;
    if (got != words) good = 1'b0;
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  string dir;
  string only;

  function automatic bit wanted(input string name);
    return only == "" || only == name;
  endfunction

  task automatic case_cold(input string corner);
    int took;
    start_case({dir, "/", corner, ".txt"});
    trained_checks('0, took);
    finish_case({"cold_", corner});
  endtask

  task automatic case_late_gate();
    int took;
    start_case({dir, "/tt.txt"});
    tdqsck_ps = tdqsck_for(32, 500.0);
    trained_checks('0, took);
    check(burst_first_edge[0] == 3, $sformatf("first read passed edge %0d first, not 3", burst_first_edge[0]));
    finish_case("late_gate_3_tt");
  endtask

  task automatic case_gate_start(input string corner, input int code, input real late, input string name);
    int took;
    start_case({dir, "/", corner, ".txt"});
    tdqsck_ps = tdqsck_for(code, late);
    reg_write(RegTrainStart, {9'd0, 7'd44, 3'd0, 5'd17, 2'd0, 6'(code)});
    trained_checks('0, took);
    finish_case(name);
  endtask

  task automatic case_gate_tap(input string corner, input int tap);
    case_gate_start(corner, 4 * tap, (tap == 15) ? 900.0 : 300.0, $sformatf("gate_tap_%0d_%s", tap, corner));
  endtask

  // Start codes against every strobe phase that the gate may first see
  task automatic sweep_gate_start(input string corner);
    foreach (SweepCodes[n]) begin
      for (int late = SweepFirst; late <= SweepLast; late += SweepStep) begin
        string name;
        name = $sformatf("start_%0d_%0d_%s", SweepCodes[n], late, corner);
        if (wanted(name)) case_gate_start(corner, SweepCodes[n], real'(late), name);
      end
    end
  endtask

  task automatic case_isolated();
    int took;
    bit good;
    bit all_good;
    start_case({dir, "/tt.txt"});
    trained_checks('0, took);
    all_good = 1'b1;
    for (int n = 0; n < 4; n++) begin
      core_read(1, good);
      all_good &= good;
      wait_cycles(40);
    end
    core_read(2, good);
    all_good &= good;
    wait_cycles(40);
    core_read(4, good);
    all_good &= good;
    check(all_good, "a core read returned wrong or missing words");
    finish_case("isolated_reads_tt");
  endtask

  task automatic case_power_down(input bit by_idle);
    int          took;
    bit          good;
    logic [31:0] codes_before;
    logic [31:0] dsk_before;
    logic [31:0] codes_after;
    logic [31:0] dsk_after;
    logic [31:0] status;
    start_case({dir, "/tt.txt"});
    trained_checks('0, took);
    core_read(1, good);
    check(good, "read before power-down wrong");
    reg_read(RegCodes, codes_before);
    reg_read(RegDskLow, dsk_before);
    if (by_idle) reg_write(RegIdle, 32'd30);
    else         reg_write(RegCtrl, 32'h2);
    wait_cycles(80);
    reg_read(RegStatus, status);
    check(status[5] && !pd_n, "power-down not entered");
    if (!by_idle) reg_write(RegCtrl, 32'h0);
    wait_cycles(20);
    check(!pd_n, "left power-down without a read");
    core_read(1, good);
    check(good, "first read after t_wake wrong");
    reg_read(RegCodes, codes_after);
    reg_read(RegDskLow, dsk_after);
    check(codes_after == codes_before && dsk_after == dsk_before, "codes lost in power-down");
    finish_case(by_idle ? "power_down_idle_tt" : "power_down_request_tt");
  endtask

  // A read out of power-down goes out in the word cycle that raises pd_n, as
  // soon as a read of an awake byte would; the models flag a burst inside
  // t_wake.
  task automatic case_power_down_read();
    int took;
    bit good;
    int awake_delay;
    int asleep_delay;
    start_case({dir, "/tt.txt"});
    trained_checks('0, took);
    core_read(1, good);
    awake_delay = cmd_cycle - read_asked;
    check(good, "read before power-down wrong");
    reg_write(RegCtrl, 32'h2);
    wait_cycles(80);
    check(!pd_n, "power-down not entered");
    reg_write(RegCtrl, 32'h0);
    wait_cycles(20);
    check(!pd_n, "left power-down without a read");
    core_read(1, good);
    asleep_delay = cmd_cycle - read_asked;
    check(good, "read out of power-down wrong");
    check(!cmd_pd_n_before && cmd_pd_n, "pd_n did not rise in the command's word cycle");
    check(asleep_delay == awake_delay,
          $sformatf("a read out of power-down issued %0d cycles after its request, awake %0d", asleep_delay, awake_delay));
    case_note = $sformatf("issued %0d cycles after the request, awake %0d; pd_n %s",
                          asleep_delay, awake_delay,
                          (!cmd_pd_n_before && cmd_pd_n) ? "rose with the command" : "did not rise with it");
    finish_case("power_down_read_tt");
  endtask

  task automatic case_prbs();
    int          took;
    bit          good;
    logic [31:0] count;
    bit          counts_right;
    start_case({dir, "/tt.txt"});
    trained_checks('0, took);
    data_prbs   = 1'b1;
    inject_word = 9;
    inject_bit  = 5;
    reg_write(RegCtrl, 32'h8);
    for (int n = 0; n < 8; n++) begin
      core_read(4, good);
      wait_cycles(4);
    end
    counts_right = 1'b1;
    for (int i = 0; i < 16; i++) begin
      reg_read(RegPrbsErr + 8'(4 * i), count);
      if (count != ((i == 5) ? 32'd1 : 32'd0)) counts_right = 1'b0;
      if (i == 5) case_note = {case_note, $sformatf("  errors on bit 5: %0d", count)};
    end
    check(counts_right, "PRBS error counts wrong");
    finish_case("prbs7_error_tt");
  endtask

  task automatic case_uncalibratable();
    int took;
    start_case({dir, "/tt.txt"});
    stuck_low         = 16'h0008;
    extra_skew_ps[12] = -60.0;
    eye_check[12]     = 1'b0;
    trained_checks(16'h1008, took);
    finish_case("uncalibratable_tt");
  endtask

  task automatic case_registers();
    int          took;
    logic [31:0] value;
    start_case({dir, "/tt.txt"});
    trained_checks('0, took);
    reg_write(RegCodes, {11'd0, 5'd18, 2'd0, 6'd21, 1'b0, 7'd99});
    reg_write(RegDskHigh, 32'h7654_3210);
    wait_cycles(8);
    reg_read(RegCodes, value);
    check(value[6:0] == 7'd99 && value[13:8] == 6'd21 && value[20:16] == 5'd18, "code override not applied");
    check(dsk[63:32] == 32'h7654_3210, "deskew override not applied");
    reg_read(RegBitFail, value);
    check(value == 32'd0, "bit_fail register wrong");
    finish_case("registers_tt");
  endtask

  task automatic case_timeout();
    int took;
    start_case({dir, "/tt.txt"});
    div4_dead = 1'b1;
    train(took);
    check(took >= 0 && took <= TrainLimit, $sformatf("muted training took %0d cycles", took));
    check(train_fail && dut.u_train_seq.timeout_o, "no time-out flagged");
    case_note = $sformatf("ended after %0d cycles", took);
    finish_case("timeout_tt");
  endtask

  // ==========================================================================
  // Single training run for the model
  // ==========================================================================

  task automatic train_run(input string params, input string codes_file);
    int took;
    int fd;
    start_case(params);
    trained_checks('0, took);
    finish_case("train_run");
    fd = $fopen(codes_file, "w");
    if (fd == 0) $fatal(1, "cannot write %s", codes_file);
    $fdisplay(fd, "# trained codes from %s", params);
    $fdisplay(fd, "dqs_code 0 %0d", dqs_code);
    $fdisplay(fd, "gate_code 0 %0d", gate_code);
    $fdisplay(fd, "gate_cycle 0 %0d", dut.u_train_seq.gate_cycle_o);
    for (int i = 0; i < 16; i++) $fdisplay(fd, "dsk %0d %0d", i, dsk[4*i +: 4]);
    $fdisplay(fd, "train_cycles 0 %0d", took);
    $fdisplay(fd, "train_time_us 0 %0.4f", took * WordPs * 1.0e-6);
    $fdisplay(fd, "train_fail 0 %0d", train_fail);
    for (int i = 0; i < 16; i++) $fdisplay(fd, "bit_fail %0d %0d", i, dut.u_train_seq.bit_fail_o[i]);
    $fdisplay(fd, "gate_lead_ps 0 %0.1f", gate_lead());
    $fclose(fd);
  endtask

  // ==========================================================================
  // Main
  // ==========================================================================

  initial begin
    string params;
    string codes_file;
    string sweep_corner;
    string trace_file;

    failures = 0;
    cases    = 0;
    cycle    = 0;
    trace_fd = 0;
    verbose  = $test$plusargs("verbose");
    rst_n    = 1'b0;
    reg_we   = 1'b0;
    rd_req   = 1'b0;
    pd_req   = 1'b0;

    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "cannot write %s", trace_file);
      $fdisplay(trace_fd, "cycle,phase,code,passing,late");
    end

    if ($value$plusargs("params=%s", params)) begin
      if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "+params needs +codes=FILE");
      train_run(params, codes_file);
    end else if ($value$plusargs("sweep=%s", sweep_corner)) begin
      if (!$value$plusargs("dir=%s", dir)) dir = "tb/params";
      if (!$value$plusargs("case=%s", only)) only = "";
      sweep_gate_start(sweep_corner);
    end else begin
      if (!$value$plusargs("dir=%s", dir)) dir = "tb/params";
      if (!$value$plusargs("case=%s", only)) only = "";
      if (wanted("cold_tt"))               case_cold("tt");
      if (wanted("cold_ss"))               case_cold("ss");
      if (wanted("cold_ff"))               case_cold("ff");
      if (wanted("cold_ss_wire2x"))        case_cold("ss_wire2x");
      if (wanted("late_gate_3_tt"))        case_late_gate();
      if (wanted("gate_tap_0_ss"))         case_gate_tap("ss", 0);
      if (wanted("gate_tap_8_ss"))         case_gate_tap("ss", 8);
      if (wanted("gate_tap_15_ss"))        case_gate_tap("ss", 15);
      if (wanted("gate_tap_0_ff"))         case_gate_tap("ff", 0);
      if (wanted("gate_tap_8_ff"))         case_gate_tap("ff", 8);
      if (wanted("gate_tap_15_ff"))        case_gate_tap("ff", 15);
      if (wanted("isolated_reads_tt"))     case_isolated();
      if (wanted("power_down_request_tt")) case_power_down(1'b0);
      if (wanted("power_down_idle_tt"))    case_power_down(1'b1);
      if (wanted("power_down_read_tt"))    case_power_down_read();
      if (wanted("prbs7_error_tt"))        case_prbs();
      if (wanted("uncalibratable_tt"))     case_uncalibratable();
      if (wanted("registers_tt"))          case_registers();
      if (wanted("timeout_tt"))            case_timeout();
    end

    if (trace_fd != 0) $fclose(trace_fd);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    running = 1'b0;
  end

endmodule
