Strobe phase error over budget at the slow crossed corners
==========================================================

The strobe duty bench, run at codes 0, 64 and 127, gave a far-slice phase error (clkb rise less clk
rise less half a period) of 2.83 to 3.14 ps at ss_cold and 3.51 to 4.32 ps at ss_fast_passives,
against the 2.6 ps that the timing budget carries for the strobe's duty error. The fast crossed
corners stayed within 1.34 ps. With both ``d2c`` cells balanced, ``d2c_dqs`` now adds at most 1.1
ps, so most of the error is made after it. At code 0 the gate's output stage added 1.1 ps (ss_cold)
and 1.75 ps (ss_fast_passives), and ``clkbuf`` added 0.5 and 1.3 ps on clk and 1.4 and 3.0 ps on
clkb. The clkb side of ``clkbuf`` is the larger part, and it is largest at ss_fast_passives.

The miss is the one already seen at ss and ss_wire2x, so no crossed corner adds a new cause. The fix
belongs to ``clkbuf`` (clk and clkb stages balanced at ss) or to a duty trim after the line, as the
timing budget of the plan proposes. It is not made here.
