Deskew step shrinks at high codes on two loaded nodes
=====================================================

With the whole switched load on a1 and a2, the step at ss fell from 2.68 ps for the first code to 1.82 ps for
the last, below the 2 ps floor, and to 1.77 ps at ss_wire2x. The delay added per load fin drops as a
node slows under its own load. Code inverters up to eight times stronger changed nothing, so the code
lines were not the cause. Spreading the load over a1, a2 and a3 keeps the ss steps between 2.32 and
2.61 ps. It was shown by the deskew block bench at ss and ss_wire2x on the two-node cell.
