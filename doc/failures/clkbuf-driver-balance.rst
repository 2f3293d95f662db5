clkbuf spine drivers stretch the clk low time at ss
===================================================

With equal 96-fin pull-up and pull-down in the spine drivers, the clk high time came out 2.3 ps short at ss and 3.1 ps short at ss_wire2x, and clk and clkb crossed up to 4.9 ps apart.
The pull-up of these drivers is the slower edge into the 128 fF spine, and more so at ss where the PMOS loses more than the NMOS.
The pull-ups were raised to 112 fins, which holds the clk duty error within 0.6 ps and the clk to clkb skew within 1.9 ps at all four corners.
The runs that showed it were the clkbuf bench at tt, ss, ff and ss_wire2x.
