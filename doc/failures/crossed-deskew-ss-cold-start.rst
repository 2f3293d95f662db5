Deskew delay deck does not run at ss_cold
=========================================

At ss_cold (ss models, 0.665 V, 0 C) the delay deck of the deskew bench, sixteen instances at codes
0 to 15 in one transient, gives no figure. Its operating point converges only by source stepping,
after singular-matrix warnings at the inner drain nodes of the MOS-capacitor loads (``NLA11``,
``NCB8``), which carry almost no leakage at cold ss.

On the cell before its fixed section was shortened, the transient stopped at its first picosecond
with "Timestep too small" at the supply branch of the code 15 instance. With the default solver in
place of KLU the operating point passed gmin stepping and the transient stopped at 1.2 ps at the
same branch. The code 15 instance alone, in its own deck at ss_cold, ran to the end, so the cell
does switch there. On the cell with the shorter fixed section the transient starts but takes steps
of 0.1 to 0.2 ps while nothing switches, and it reached 95 ps of its 1.1 ns in 8 CPU minutes, where
the other corners finish the whole deck in about 2. That run was stopped there.

The fix belongs to the bench: a start that converges for the whole deck (one instance a deck, or a
transient started with ``uic`` and a settling period ahead of the first measured edge). Until then
the deskew has no measured figure at ss_cold.
