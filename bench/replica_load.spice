* =============================================================================
* replica_load.spice : clock and divider load of one idle bit
* =============================================================================
* Stands for one of the fifteen bits that the lane does not simulate. The two
* samplers and two demultiplexers are the real cells with their data held, so
* the strobe spine and the dividers see their true pin loads.

.subckt replica_load clk clkb div2 div2b div4 div4b vdd vss
xsmp_r  clk  vdd vss qr qr_b vdd vss                          sampler
xsmp_f  clkb vdd vss qf qf_b vdd vss                          sampler
xdmx_r  qr clk clkb div2 div2b div4 div4b r0 r1 r2 r3 vdd vss demux4
xdmx_f  qf clkb clk div2 div2b div4 div4b f0 f1 f2 f3 vdd vss demux4
.ends replica_load
