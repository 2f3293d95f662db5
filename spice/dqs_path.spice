* =============================================================================
* dqs_path.spice : strobe receiver, gate, delay line and dividers
* =============================================================================

.subckt dqs_path dqs_t dqs_c gate_en gf0 gf1 gf2 gf3 gf4 gf5 gate_clr code0 code1
+ code2 code3 code4 code5 code6 vbp vbn pd_n clk clkb div2 div2b div4 div4b gate_open
+ vdd vss

* pads and receiver
xterm_t  dqs_t vss                                        term
xterm_c  dqs_c vss                                        term
xrx      dqs_t dqs_c rx_p rx_n vbp vbn pd_n vdd vss       rx_af
xd2c     rx_p rx_n cm_p cm_n vbp vbn pd_n vdd vss         d2c_dqs

* read gate
xgate    cm_p cm_n gate_en gf0 gf1 gf2 gf3 gf4 gf5 gate_clr pd_n gated gate_open rstn
+        vdd vss dqs_gate

* delay line, coarse taps then fine steps
xcoarse  gated code3 code4 code5 code6 line_mid vdd vss   dly_coarse
xfine    line_mid code0 code1 code2 line_out vdd vss      dly_fine

* spine drivers and dividers
xbuf     line_out pd_n clk clkb vdd vss                   clkbuf
xdiv     clk clkb rstn div2 div2b div4 div4b vdd vss      clkdiv

.ends dqs_path
