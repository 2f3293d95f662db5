# =============================================================================
# constraint.sdc : jardq_ctrl timing, ps and fF
# =============================================================================
current_design jardq_ctrl

# ------------------------------------------------------------------ clocks ----
create_clock -name clk      -period 1600 [get_ports clk]
create_clock -name clk_div4 -period  800 [get_ports clk_div4]

set_clock_uncertainty 20 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------- core side ----
set core_inputs  [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*] pd_req rd_req rd_words[*]}]
set core_outputs [get_ports {reg_rdata[*] rd_ready rx_word[*] rx_valid train_busy train_done
                             train_fail train_phase[*] dram_rd dram_words[*] dram_train}]
set_input_delay  320 -clock clk $core_inputs
set_output_delay 320 -clock clk $core_outputs

# -------------------------------------------------------------- analog byte ----
set byte_outputs [get_ports {pd_n gate_en gate_code[*] gate_clr dqs_code[*] dsk[*]}]
set_output_delay 320 -clock clk $byte_outputs
set_load 2.0 $byte_outputs

# The demuxes hand q on between the earliest and latest edges measured by the
# model bench at every corner, after the falling edge of clk_div4.
set_input_delay -clock clk_div4 -clock_fall -min 205.0 [get_ports {q[*]}]
set_input_delay -clock clk_div4 -clock_fall -max 340.0 [get_ports {q[*]}]

# ---------------------------------------------------------------- crossings ----
# The write pointer's Gray code is the only timed crossing: bounded at one
# clk_div4 period into the first synchroniser stage, named by its D pins
# because synthesis merges the Gray and binary top bits. The synchronous reset
# reaches the same pins, so the bound starts at clk_div4 only.
set_max_delay 800 -ignore_clock_latency -from [get_clocks clk_div4] -to [get_pins -hierarchical {*wr_gray_meta_q*/D}]

# A FIFO word is written at the clk_div4 edge that moves the write pointer and
# is read only after the pointer has passed both synchroniser stages. gate_open
# only moves while clk_div4 is held, and rst_n reaches clk_div4's registers
# while that clock is stopped.
set_false_path -from [get_pins -hierarchical {*mem_q*/CLK}] -to [get_clocks clk]
set_false_path -from [get_ports gate_open]
set_false_path -from [get_ports rst_n] -to [get_clocks clk_div4]
