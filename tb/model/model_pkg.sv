// ============================================================================
// model_pkg.sv : parameters and shared state of the byte models
// ============================================================================
`timescale 1ps/1fs

package model_pkg;

  // ==========================================================================
  // Parameters
  // ==========================================================================

  real ui_ps;
  real strobe_insertion_ps;
  real strobe_line_ps [128];
  real strobe_duty_ps;
  real spine_ps [8];
  real gate_insertion_ps;
  real gate_code_ps [64];
  int  gate_close_edges;
  real data_insertion_ps;
  real deskew_ps [16];
  real eye_width_ps;
  real aperture_ps;
  real q_delay_ps;
  real trace_skew_ps [16];
  real pwd_ps [16];

  localparam real WordPs      = 1600.0;
  localparam int  ReadLatency = 16;
  localparam real WakePs      = 3000.0;
  localparam real PreamblePs  = 400.0;

  // ==========================================================================
  // Case settings
  // ==========================================================================

  real             tdqsck_ps;
  logic [15:0]     stuck_low;
  logic [15:0]     eye_check;
  real             extra_skew_ps [16];
  bit              dram_mute;
  bit              div4_dead;
  bit              data_prbs;
  int              inject_word;
  int              inject_bit;

  // ==========================================================================
  // Bursts and findings
  // ==========================================================================

  localparam int Ring = 256;

  real         burst_t0        [Ring];
  int          burst_bits      [Ring];
  logic [63:0] burst_data      [Ring][16];
  real         burst_gate_en_t [Ring];
  int          burst_first_edge[Ring];
  int          burst_count;
  int          current_burst;

  int          violations;
  int unsigned rng_state;

  function automatic void violation(input string message);
    violations++;
    if (violations <= 12) $display("  model %0.1f ps: %s", $realtime, message);
  endfunction

  // Fixed-seed draw for undecided samples
  function automatic bit coin();
    rng_state ^= rng_state << 13;
    rng_state ^= rng_state >> 17;
    rng_state ^= rng_state << 5;
    return rng_state[7];
  endfunction

  function automatic int slice_of(input int bit_index);
    return (bit_index < 8) ? 7 - bit_index : bit_index - 8;
  endfunction

  function automatic real abs_real(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // ==========================================================================
  // Eye of one bit in strobe line delay
  // ==========================================================================

  // Range of strobe_line_ps over which both samplers of the bit always
  // decide right, at deskew code dsk
  function automatic void eye_window(input int i, input int dsk, output real low, output real high);
    real base;
    real guard;
    real rise_low;
    real rise_high;
    base      = trace_skew_ps[i] + extra_skew_ps[i] + data_insertion_ps + deskew_ps[dsk];
    guard      = (ui_ps - eye_width_ps) / 2.0 + abs_real(pwd_ps[i]);
    rise_low  = base + guard - strobe_insertion_ps - spine_ps[slice_of(i)] - aperture_ps;
    rise_high = base + ui_ps - guard - strobe_insertion_ps - spine_ps[slice_of(i)] - aperture_ps;
    low       = (strobe_duty_ps < 0.0) ? rise_low - strobe_duty_ps : rise_low;
    high      = (strobe_duty_ps < 0.0) ? rise_high : rise_high - strobe_duty_ps;
  endfunction

  // ==========================================================================
  // Parameter file
  // ==========================================================================

  function automatic int key_size(input string name);
    case (name)
      "ui_ps", "strobe_insertion_ps", "strobe_duty_ps", "gate_insertion_ps",
      "gate_close_edges", "data_insertion_ps", "eye_width_ps", "aperture_ps",
      "q_delay_ps":                                      return 1;
      "strobe_line_ps":                                  return 128;
      "spine_ps":                                        return 8;
      "gate_code_ps":                                    return 64;
      "deskew_ps", "trace_skew_ps", "pwd_ps":            return 16;
      default:                                           return 0;
    endcase
  endfunction

  function automatic bit is_digits(input string text);
    if (text.len() == 0) return 1'b0;
    for (int k = 0; k < text.len(); k++) begin
      if (text.getc(k) < "0" || text.getc(k) > "9") return 1'b0;
    end
    return 1'b1;
  endfunction

  // sign, digits with one point, optional exponent
  function automatic bit is_number(input string text);
    int  k;
    int  digits;
    bit  point;
    k = 0;
    digits = 0;
    point  = 1'b0;
    if (k < text.len() && (text.getc(k) == "-" || text.getc(k) == "+")) k++;
    while (k < text.len() && ((text.getc(k) >= "0" && text.getc(k) <= "9") || (text.getc(k) == "." && !point))) begin
      if (text.getc(k) == ".") point = 1'b1;
      else                     digits++;
      k++;
    end
    if (digits == 0) return 1'b0;
    if (k < text.len() && (text.getc(k) == "e" || text.getc(k) == "E")) begin
      k++;
      if (k < text.len() && (text.getc(k) == "-" || text.getc(k) == "+")) k++;
      digits = 0;
      while (k < text.len() && text.getc(k) >= "0" && text.getc(k) <= "9") begin
        digits++;
        k++;
      end
      if (digits == 0) return 1'b0;
    end
    return k == text.len();
  endfunction

  function automatic void store(input string name, input int index, input real value);
    case (name)
      "ui_ps":               ui_ps = value;
      "strobe_insertion_ps": strobe_insertion_ps = value;
      "strobe_line_ps":      strobe_line_ps[index] = value;
      "strobe_duty_ps":      strobe_duty_ps = value;
      "spine_ps":            spine_ps[index] = value;
      "gate_insertion_ps":   gate_insertion_ps = value;
      "gate_code_ps":        gate_code_ps[index] = value;
      "gate_close_edges":    gate_close_edges = int'(value);
      "data_insertion_ps":   data_insertion_ps = value;
      "deskew_ps":           deskew_ps[index] = value;
      "eye_width_ps":        eye_width_ps = value;
      "aperture_ps":         aperture_ps = value;
      "q_delay_ps":          q_delay_ps = value;
      "trace_skew_ps":       trace_skew_ps[index] = value;
      default:               pwd_ps[index] = value;
    endcase
  endfunction

  function automatic void split(input string text, output string tokens [$]);
    string word;
    tokens = {};
    word   = "";
    for (int k = 0; k < text.len(); k++) begin
      if (text.getc(k) == " " || text.getc(k) == "\t" || text.getc(k) == "\n" || text.getc(k) == "\r") begin
        if (word.len() > 0) tokens.push_back(word);
        word = "";
      end else begin
        word = {word, string'(text.getc(k))};
      end
    end
    if (word.len() > 0) tokens.push_back(word);
  endfunction

  // Reads name index value lines. Any fault stops the run with its line.
  function automatic void load_params(input string file);
    int    fd;
    int    line_no;
    string line;
    string body;
    string name;
    string index_text;
    string value_text;
    string tokens [$];
    int    index;
    real   value;
    bit    seen [string];
    string keys [$];

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "params: cannot open %s", file);

    line_no = 0;
    while ($fgets(line, fd) > 0) begin
      line_no++;
      body = line;
      for (int k = 0; k < line.len(); k++) begin
        if (line.getc(k) == "#") begin
          body = line.substr(0, k - 1);
          break;
        end
      end
      split(body, tokens);
      if (tokens.size() == 0) continue;
      if (tokens.size() != 3) $fatal(1, "params: %s:%0d: expected name index value: %s", file, line_no, line);
      name       = tokens[0];
      index_text = tokens[1];
      value_text = tokens[2];
      if (!is_digits(index_text)) $fatal(1, "params: %s:%0d: bad index '%s'", file, line_no, index_text);
      if (!is_number(value_text) || $sscanf(value_text, "%f", value) != 1) begin
        $fatal(1, "params: %s:%0d: bad value '%s'", file, line_no, value_text);
      end
      index = index_text.atoi();
      if (key_size(name) == 0) $fatal(1, "params: %s:%0d: unknown key '%s'", file, line_no, name);
      if (index >= key_size(name)) begin
        $fatal(1, "params: %s:%0d: index %0d out of range for %s", file, line_no, index, name);
      end
      if (seen.exists($sformatf("%s %0d", name, index))) begin
        $fatal(1, "params: %s:%0d: %s %0d given twice", file, line_no, name, index);
      end
      seen[$sformatf("%s %0d", name, index)] = 1'b1;
      store(name, index, value);
    end
    $fclose(fd);

    keys = '{"ui_ps", "strobe_insertion_ps", "strobe_line_ps", "strobe_duty_ps", "spine_ps",
             "gate_insertion_ps", "gate_code_ps", "gate_close_edges", "data_insertion_ps",
             "deskew_ps", "eye_width_ps", "aperture_ps", "q_delay_ps", "trace_skew_ps", "pwd_ps"};
    foreach (keys[n]) begin
      for (int k = 0; k < key_size(keys[n]); k++) begin
        if (!seen.exists($sformatf("%s %0d", keys[n], k))) $fatal(1, "params: %s: %s %0d missing", file, keys[n], k);
      end
    end

    // Values the models cannot run on
    if (ui_ps <= 0.0)                             $fatal(1, "params: %s: ui_ps must be positive", file);
    if (eye_width_ps <= 0.0 || eye_width_ps > ui_ps) $fatal(1, "params: %s: eye_width_ps out of range", file);
    if (gate_close_edges < 1 || gate_close_edges > 8) $fatal(1, "params: %s: gate_close_edges out of range", file);
    if (q_delay_ps <= 0.0 || q_delay_ps >= 4.0 * ui_ps) $fatal(1, "params: %s: q_delay_ps out of range", file);
  endfunction

  // ==========================================================================
  // Case reset
  // ==========================================================================

  function automatic void reset_case();
    tdqsck_ps   = 1000.0;
    stuck_low   = '0;
    eye_check   = '1;
    dram_mute   = 1'b0;
    div4_dead   = 1'b0;
    data_prbs   = 1'b0;
    inject_word = -1;
    inject_bit  = 0;
    for (int i = 0; i < 16; i++) extra_skew_ps[i] = 0.0;
    burst_count   = 0;
    current_burst = -1;
    violations    = 0;
    rng_state     = 32'h2545_F491;
  endfunction

endpackage
