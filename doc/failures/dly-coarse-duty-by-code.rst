Binary coarse stages change the strobe duty with the code
=========================================================

In the binary dly_coarse, the rise and fall delays of the line differ by an amount that depends on which stages are selected.
At ss_wire2x each selected stage moved the rise minus fall delay by about 1.5 ps, with the sign alternating from stage to stage (c3 -1.35 ps, c4 +1.65 ps, c5 -1.46 ps, c6 +1.71 ps), so clkb at the far slice rose from 2.3 ps early to 5.8 ps late against half a period over the 128 codes.
The two inputs of each mux are driven differently, one by a tap inverter and one by the previous mux, and the stage that takes the slow edge of the previous mux turns its unequal rise and fall into a delay difference.
Muxes of 3 PMOS fins made it worse, and this is still open.
The runs that showed it were dqs_delay at all four corners, which print the far-slice phase of every code.
