Deskew delay deck does not run at ss_cold
=========================================

At ss_cold (ss models, 0.665 V, 0 C) the delay deck of the deskew bench, sixteen instances at codes
0 to 15 in one transient, gave no figure. Its operating point converged only by source stepping,
after singular-matrix warnings at the inner drain nodes of the MOS-capacitor loads (``NLA11``,
``NCB8``), which carry almost no leakage at cold ss. The same warnings appear at ff (0 C), where
gmin stepping still finds the point.

On the cell before its fixed section was shortened, the transient stopped at its first picosecond
with "Timestep too small" at the supply branch of the code 15 instance. With the default solver in
place of KLU the operating point passed gmin stepping and the transient stopped at 1.2 ps at the
same branch. The code 15 instance alone, in its own deck at ss_cold, ran to the end, so the cell
does switch there. On the cell with the shorter fixed section the transient starts but takes steps
of 0.1 to 0.2 ps while nothing switches, and it reached 95 ps of its 1.1 ns in 8 CPU minutes, where
the other corners finish the whole deck in about 2. That run was stopped there.

The fault was in the deck's start. Both decks of the bench now skip the operating point. Their
transient runs with ``uic`` from every node at 0 V while the supply ramps to vdd in 20 ps, and the
first input edge comes at 300 ps instead of 100 ps. Edges are paired by their count from the first
input edge, so the crossings of the start-up are left out. At ss_cold the delay deck ran in 80 CPU
seconds and the PRBS deck in 39. At tt, ss, ff and ss_wire2x every delay of the bench is within
0.001 ps of the operating-point start and every power is the same, and the bench's own check that
the delay moves by less than 0.2 ps between the last two periods passes at every corner. The bench
at ff also dropped from 160 to 98 CPU seconds, because its gmin stepping is gone.

The figures at ss_cold are given in the table below.

============================  ========  ==========
Figure                        ss_cold   Limit
============================  ========  ==========
range over 15 steps (ps)      39.146    ≥ 37
largest step (ps)             2.711     ≤ 3
least step (ps)               2.312     ≥ 2
reversals                     0         0
PRBS7 errors in 127 bits      0         0
code 0 (ps)                   209.413
============================  ========  ==========
