Gate left open into the floating strobe at ss
=============================================

The first close counter set a flag on the div4 rising edge at clk edge 64, moved it on at the div4
falling edge at clk edge 66, and retimed it to one inp falling edge. In the ss gate bench div4 reached
the gate about 210 ps after its strobe edge, so the flag arrived too close to the last inp falling
edge of the postamble, missed it, and the gate stayed open until the pads floated: out rose 70 times
for 68 strobe edges. The flag now goes from the div4 rising edge at clk edge 64 through two flops on
inp falling edges, which closes the gate after clk edge 66, or after edge 67 when div4 lags its strobe
edge by more than about 300 ps, with a full strobe period for the first flop to settle.
