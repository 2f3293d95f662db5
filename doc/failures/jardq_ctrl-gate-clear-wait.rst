Gate clear two cycles after gate_en fell shut a working gate
============================================================

The delayed gate lags gate_en by up to 3.8 ns at ss_wire2x at the largest gate code, so a clear
raised two word cycles (3.2 ns) after gate_en falls can shut a gate whose close count is still
running, and the last words of the read are lost. jardq_ctrl raises gate_clr after
4 + gf[5:4] word cycles, which covers the largest delay of each coarse quarter with a cycle to spare.
