* =============================================================================
* dq_bit.spice : one DQ bit slice of the read path
* =============================================================================

.subckt dq_bit dq vref clk clkb div2 div2b div4 div4b dsk0 dsk1 dsk2 dsk3
+ vbp vbn pd_n q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* pad and receiver
xterm    dq vss                                           term
xrx      dq vref rx_p rx_n vbp vbn pd_n vdd vss           rx_af
xd2c     rx_p rx_n cm_p cm_n vbp vbn pd_n vdd vss         d2c

* per-bit delay
xdeskew  cm_p cm_n dsk0 dsk1 dsk2 dsk3 smp_p smp_n vdd vss deskew

* half-rate samplers, even bits on clk and odd bits on clkb
xsmp_r   clk  smp_p smp_n qr qr_b vdd vss                 sampler
xsmp_f   clkb smp_p smp_n qf qf_b vdd vss                 sampler

* 1:4 demultiplexers
xdmx_r   qr clk clkb div2 div2b div4 div4b q0 q1 q2 q3 vdd vss demux4
xdmx_f   qf clkb clk div2 div2b div4 div4b q4 q5 q6 q7 vdd vss demux4

.ends dq_bit
