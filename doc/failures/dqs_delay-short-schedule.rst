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
