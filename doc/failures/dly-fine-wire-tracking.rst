Fine loads of bare pass gates reverse the carry at ss_wire2x
============================================================

With each fine load unit made of a one-fin pass gate alone, the ratio 7F/T held within 2 % over tt, ss and ff, but at ss_wire2x the carry from code 8k+7 to 8k+8 went to -2.6 ps (T = 16.6 ps, 7F = 19.2 ps), so the line stepped backwards at every coarse carry.
The far side of each pass gate is a net of its own and carries the full 0.15 fF*wirek wire load, which is most of the unit, while a tap node is mostly gate capacitance.
Doubling the wire load therefore raised F by 64 % and T by only 25 %.
Each unit now carries 4+4 fins of gate behind its pass gate, which gives it the gate-to-wire mix of a tap node, and the fine inverters were resized to put 7F/T near 0.88.
The run that showed it swept codes 0, 7 and 8 of the line with clkbuf and the spine at all four corners.
