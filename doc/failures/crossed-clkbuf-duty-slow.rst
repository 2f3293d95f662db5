Strobe phase error over budget at the slow crossed corners
==========================================================

The strobe duty bench, run at codes 0, 64 and 127, gave a far-slice phase error (clkb rise less clk
rise less half a period) of 2.83 to 3.14 ps at ss_cold and 3.51 to 4.32 ps at ss_fast_passives,
against the 2.6 ps that the timing budget carries for the strobe's duty error. The fast crossed
corners stayed within 1.34 ps. With both ``d2c`` cells balanced, ``d2c_dqs`` now adds at most 1.1
ps, so most of the error is made after it. At code 0 the gate's output stage added 1.1 ps (ss_cold)
and 1.75 ps (ss_fast_passives), and ``clkbuf`` added 0.5 and 1.3 ps on clk and 1.4 and 3.0 ps on
clkb. The clkb side of ``clkbuf`` is the larger part, and it is largest at ss_fast_passives. On the
same netlists the bench gives 1.73 to 2.02 ps at tt, 0.75 to 1.02 ps at ff, 4.19 to 5.00 ps at ss
and 4.99 to 5.97 ps at ss_wire2x, so the slow locked corners miss too.

The far-slice phase is close to the duty error at the line output plus the clk to clkb phase that
``clkbuf`` makes on its own. The line output carries 1.2 to 1.7 ps at code 0 at every crossed
corner, while the phase of ``clkbuf`` alone (its own bench, with ``dly_fine`` at code 0 as the
input) runs from +2.53 ps at ss_fast_passives and +2.62 ps at ss to -0.56 ps at ff_slow_passives, so
with slow devices clkb rises late against clk. Each cut tried moves the clkb phase of ``clkbuf`` so
that it cancels most of the duty error that arrives from the line, and it was screened on the
``clkbuf`` bench at all eight corners before the strobe duty bench was run.

The first cut narrowed the pull-up of the third clkb stage (``Nb3p``) from 32 fins to 24. On the
``clkbuf`` bench it moved the phase by -1.86 ps at ss_fast_passives, -2.06 ps at ss and -1.11 ps at
ff_slow_passives, and the clk to clkb skew stayed within 1.63 ps. On the strobe duty bench the
far-slice phase became 1.69 to 2.50 ps at ss_fast_passives, 1.22 to 1.53 ps at ss_cold, -0.06 to
0.27 ps at ff_slow_passives, -0.35 to -0.02 ps at ff_hot_low, 0.42 to 0.71 ps at tt and -0.31 to
-0.04 ps at ff, against 1.73 to 2.02 ps at tt and 0.75 to 1.02 ps at ff before. It meets the budget
at both slow crossed corners, with 0.10 ps to spare at ss_fast_passives code 0. At ss and ss_wire2x,
which were already over the budget (4.19 to 5.00 ps and 4.99 to 5.97 ps before), it gave 2.22 to
3.04 ps and 2.81 to 3.80 ps, so those corners still miss. The cost is in the duty of ``clkbuf``
alone. With an ideal input its clk duty error moves from 0.01 to -1.25 ps at tt and its clkb duty
error from -0.96 to -2.70 ps at ff, over the 2 ps that the plan gives the buffer, where before the
clkb duty error was over it at ss (+3.27 ps) instead. The input of ``clkbuf`` is unchanged, so the
load on the line and the ``dqs_delay`` figures do not move. The cut was not taken, because it still
misses the budget at ss and ss_wire2x and moves the buffer's own clkb duty error out of the plan's 2
ps at ff.

The second cut split the same trim between the two devices of the stage, ``Nb3p`` at 28 fins and
``Nb3n`` at 36. On the ``clkbuf`` bench it moved the phase by -1.75 ps at ss_fast_passives, which
leaves about 2.57 ps at code 0 of the strobe duty bench, too close to the budget to be carried, and
its clkb duty error at ff was -2.44 ps.

The third cut took ``Nb3p`` to 22 fins. On the ``clkbuf`` bench its phase was +0.13 ps at
ss_fast_passives and -0.05 ps at ss, which would leave about 0.7 ps of margin on the strobe duty
bench, but its clk duty error alone reached -1.94 ps and its clkb duty error -3.24 ps at ff. It was
not run on the strobe duty bench.

With the first cut the far-slice phase over all eight corners and codes spans -0.35 ps (ff_hot_low)
to 3.80 ps (ss_wire2x), against 0.75 to 5.97 ps before. Bringing ss_wire2x inside the budget needs
about 1.2 ps more at that corner, and the third cut shows that a larger trim in ``clkbuf`` pushes
the buffer's own duty at ff further past 2 ps. A duty corrector after the line or a trim of one edge
that training sets, as the timing budget of the plan proposes, remains the fix for the slow locked
corners.
