Strobe line sweep moved its steps when each code was timed sooner
==================================================================

The sweep of ``bench/dqs_delay.py`` holds a fine code for 1.5 strobe cycles and a coarse code for 4, so
that it costs 518 to 572 CPU-s a corner. A shorter schedule was tried on commit 268d616. Each code was
timed on the two line edges that follow its change, and the change was placed just after the previous
code's second timed edge had left the line (8 ps) and at least 18 ps ahead of the next edge entering the
stage that changes. The edge times came from two short runs from rest at codes 0 and 127, and code 0 was
timed on the fifth line edge instead of the ninth.

Two settings were run at 1 ps beside the schedule of dd144cc, which gives the same figures in every run.

=====================================  ============  =================  =================
Figure at ss_wire2x                    dd144cc       coarse at once     coarse by stage
=====================================  ============  =================  =================
``max_step_ps``                        2.336         2.416              2.991
``fine_min_ps``                        1.474         1.211              1.001
``carry_max_ps``                       2.232         2.416              2.410
``tap_min_ps`` / ``tap_max_ps``        15.43/15.91   15.33/16.12        14.64/16.49
``rise_fall_ps``                       −1.656        −1.644             2.640
``settle_margin_ps``                   37.8          19.5               19.6
ngspice CPU-s, same hour               572.4         not side by side   390.2
=====================================  ============  =================  =================

In the first setting every coarse change was made at once with one clean edge ahead of the timed pair,
and in the second a coarse stage switched between two edges where its chain was empty. Both move
``max_step_ps`` by more than its tenth of margin (0.066 ps), and the smallest step by more than a tenth
of itself (0.147 ps). The rise delay of the coarse codes moved by up to 0.75 ps (code 96) with the change
one edge ahead, and fine code 4, where c2 switches eight loads through its 1-fin inverter, moved by
−0.07 ps on both edges with 19.5 ps between the settled pins and the timed edge. Code 0 moved by
−0.16 ps on its rising edge when timed on the fifth edge. At ff the first setting kept every line figure
within 0.02 ps, but ``strobe_reversals`` went from 0 to 4 because two edges a code sample the gate's
counter pattern differently.

So the line keeps a memory of the edges and pin changes over more than one strobe cycle at ss_wire2x, and
the 1.5 and 4 cycles of the schedule are close to what its steps need. The schedule was not changed, and
even the second setting cut only 32 % of the CPU.

Second attempt
--------------

Commit b8aaeaa kept code 0, every coarse change and fine code 4, the only fine change that switches c2,
as in dd144cc, with the change a quarter period after an input edge and the same wait. The other 96 fine
codes were timed on the next two edges. Each of their changes was placed after the previous code's second
timed edge had left the line and ahead of the next edge entering the fine stage, with the spare time split
between an 8 ps exit guard and a 20 ps settling guard. Two runs from rest at codes 0 and 127 gave the edge
times, whose linear prediction was within 1.5 ps of the sweep at a 1 ps step. The transient fell from
47.2 to 38.1 ns.

Both schedules were run side by side at ss_wire2x with a 1 ps step, dd144cc beside b8aaeaa.

=====================================  ============  =================
Figure at ss_wire2x                    dd144cc       b8aaeaa
=====================================  ============  =================
``max_step_ps``                        2.336         2.467
``fine_max_ps``                        2.336         2.467
``carry_max_ps``                       2.232         2.268
``tap_max_ps``                         15.911        15.957
``rise_fall_ps``                       −1.656        −1.721
``strobe_max_step_ps``                 2.841         2.909
``settle_margin_ps``                   37.8          19.4
ngspice CPU-s, same hour               579.4         528.2
=====================================  ============  =================

``max_step_ps`` moved by 0.131 ps, twice its tenth of margin, and 108 of the 128 codes moved by more than
0.03 ps on one edge. Fine code 6 (c0 off, c1 on) moved most, by 0.18 to 0.39 ps on one edge in every
group, with 20 to 25 ps between its settled pins and its timed edge against 41 ps or more in dd144cc.
The codes whose hold and change phase were kept moved as well, the coarse codes by up to 0.12 ps (code 40)
and code 4 by 0.16 ps, so the line remembers the pin history over more than the four cycles of a coarse
hold. Changes rounded to whole picoseconds (commit 796f525) gave the same delays within 0.011 ps, so the
step grid is not the cause. The CPU fell by only 9 %, 23 CPU-s of it spent in the runs from rest.

The bench keeps the schedule of dd144cc, because any shorter sweep changes the pin history that every later
code sees.
