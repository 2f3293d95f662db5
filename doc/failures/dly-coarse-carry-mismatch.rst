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

Attempts at a fix
-----------------

Three changes of the cells were tried, each in a copy of the tree, and none meets the two rows on all four parts at ss_wire2x.
Every figure below is from ``PYTHONPATH=model .venv/bin/python bench/line/line_mismatch.py --corner CORNER --work build/lm/CORNER --duty-seeds 1 --offset-seeds 1 --aperture-seeds 1`` in the copy named, over the nominal part and seeds 301 to 304.
The release rows come from the run above at the bench's full seed counts.
The following table gives the nominal carries and the worst of the four parts, in ps, with the CPU seconds of each run.

=========================  =========  ===============  =====  =====  =========  =====
Line                       Corner     Nominal carries  Least  Worst  Reversals  CPU s
=========================  =========  ===============  =====  =====  =========  =====
binary, 2 fins (release)   tt         0.48 to 1.28     -1.10  2.44   4          -
binary, 2 fins (release)   ss_wire2x  1.64 to 2.72     -1.07  5.21   4          -
binary, 8 fins             tt         1.13 to 1.80     0.52   2.33   0          317
binary, 8 fins             ss_wire2x  0.57 to 1.40     -0.39  2.18   4          300
tapped, 2 fins             tt         0.53 to 0.70     -0.23  2.01   2          499
tapped, 2 fins             ss_wire2x  1.01 to 1.23     -0.75  3.83   2          471
tapped, wide select (a)    tt         1.11 to 1.48     0.68   2.36   0          427
tapped, wide select (a)    ss_wire2x  1.28 to 1.53     0.14   3.19   0          473
tapped, wide select (b)    tt         1.04 to 1.43     0.68   2.28   0          415
tapped, wide select (b)    ss_wire2x  0.99 to 1.34     -0.06  2.86   1          461
=========================  =========  ===============  =====  =====  =========  =====

Binary line with 8-fin devices (attempt 1, a scratch clone recorded with commit 513584c).
Every 2-fin inverter and mux device of dly_coarse went to 8 fins (248 to 800 fins, still 108 devices), and the two loaded inverters of dly_fine went from 10 to 13 fins, because the wider taps are faster (T = 7.3 ps at tt against 9.0 ps).
The spread of the carries about the nominal part shrank about 2.5 times at ss_wire2x, to -0.96 and +0.78 ps against -2.7 and +2.5 ps, but seed 301 still stepped back by 0.39 ps at ss_wire2x, because the nominal carries there fall to 0.57 ps once the wire is a smaller part of a tap.
A sweep of seven codes of the nominal part at ff gave T = 5.9 ps and a span of about 94 ps, below the 100 ps of dqs_span, and the line (with dly_fine) took 44.4 fJ for one rise and one fall at tt and code 0 against 17.3 fJ.
It fails dqs_monotonic at ss_wire2x and dqs_span at ff, so the nominal bench was not run.

Tapped chain with 2-fin devices (attempt 2, a scratch clone recorded with commit 513584c).
dly_coarse became one chain of 32 inverters of 2 fins, tapped on its odd nodes, with the ports and select bits of the release.
Each tap drives a 2-fin clocked inverter enabled by c3 and c4 (decoded one of four) onto one of four group nodes, and four 4-fin clocked inverters enabled by c5 and c6 select a group, so a carry exchanges one inverter pair and two tap inverters, plus two group inverters at 31 to 32, 63 to 64 and 95 to 96.
It holds 202 devices, and the two loaded inverters of dly_fine went to 9 and 8 fins to match T = 10.5 ps at tt and 17.5 ps at ss_wire2x.
The nominal carries became nearly equal, but the spread stayed large, with reversals at tt on three parts and the worst carries on the group changes (3.83 ps at 95 to 96 on seed 301 at ss_wire2x), because every tap inverter drives 16 fins of drain and the next gate through a stack of two 2-fin devices.
The larger fine step also put the nominal part's largest fine step at 2.76 ps at ss_wire2x.

Tapped chain with a wider select path (attempt 3 in sizes (a) and (b), scratch clones recorded with commit 513584c).
The chain went to 4 fins and the select path was widened in two sizes, (a) with 3-fin tap inverters and 8-fin group inverters and output, and (b) with 4-fin tap inverters and 12-fin group inverters and output.
The chain now tracks the wire less (T rose by 1.52 times from tt to ss_wire2x, where the span of the release rose by 1.73 times), so every fine load unit was given 4+4 fins of gate and the loaded inverters of dly_fine 11 and 12 fins in (a) and 11 and 11 fins in (b).
Size (b) meets both rows at tt and misses dqs_monotonic at ss_wire2x by 0.06 ps, on seed 303 at 63 to 64, while size (a) has no reversal there but a carry of 3.19 ps at 95 to 96 on seed 301.
The three group changes still carry most of the spread, and at ss_wire2x they also sit apart nominally (0.99 ps at 63 to 64 and 1.34 ps at 31 to 32 and 95 to 96, against 1.17 ps for the rest in (b)).
Size (b) holds 202 devices (840 fins against 248) and took 37.8 fJ for one rise and one fall at tt and code 0.
On the nominal part, ``bench/dqs_delay.py --corner ss_wire2x --work build/dd/ss_wire2x`` in the clone of size (b) (743 CPU seconds) gave a span of 224.6 ps, a largest step of 2.29 ps (a fine step), no reversal, a largest step from the strobe of 2.90 ps and a worst far-slice phase of 8.80 ps.
Its carries were 1.18 to 1.23 ps except at the group changes, 0.82 ps at 31 to 32, 0.61 ps at 63 to 64 and 1.37 ps at 95 to 96, so the group changes sit further apart behind the gate than behind the 4-fin driver of the mismatch bench.
A sweep of the nominal part at ff gave T = 7.5 ps and a span of about 120 ps.
A further change needs the group changes no worse than the other carries, for example a group node that only the selected group drives, before the spread fits between 0 and 3 ps.

The clkbuf duty row of the bench stayed over its budget at ss_wire2x in every copy, as in the release, and no change here touched clkbuf.
The tuning sweeps of the nominal part cost 111, 171 and 265 CPU seconds for the three attempts.
