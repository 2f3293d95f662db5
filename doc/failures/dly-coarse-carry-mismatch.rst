Coarse carries of the strobe line under mismatch
================================================

With threshold mismatch on every transistor, four line parts at ss_wire2x gave a largest carry step of 5.21 ps (code 63 to 64, seed 304) against the 3 ps of dqs_step, where the nominal part makes 2.72 ps.
Seed 301 stepped back by 0.92 to 1.07 ps at code 15 to 16 and at the three carries of the same pattern (47, 79 and 111), against no reversal allowed by dqs_monotonic, and stepped forward by 3.65 ps at 7 to 8.
The same two seeds fail at tt and ss as well, by 1.10 and 1.42 ps of reversal and by 2.44 and 3.66 ps of largest carry.
A binary carry trades one set of coarse stages for another, up to 16 inverters and four mux paths against 14 at 63 to 64, and every inverter and mux device of dly_coarse has 2 fins, so its threshold spreads by 10.6 mV.
Seed 301 has a long one-pair stage and a short two-pair stage, so its carry 15 to 16 goes negative, and seed 304 has a long eight-pair stage.
The carries therefore move by 2 to 3 ps from the nominal part at ss_wire2x, which is more than both the nominal margin T − 7F and the room under 3 ps.
The fix needs carries that exchange fewer devices (a tapped coarse chain instead of binary stages) or much wider coarse devices, and the mismatch bench rerun. It is not made here.
The run that showed it was ``bench/line/line_mismatch.py --corner CORNER`` at tt, ss and ss_wire2x, seeds 301 to 304.
