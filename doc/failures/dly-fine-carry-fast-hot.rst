Strobe line steps back at the samplers at fast, hot corners
============================================================

At ff_hot_high (ff models, 0.735 V, 105 °C) the nominal strobe line stepped back at every coarse
carry when each code was timed to the far slice of the spine, the clock that the samplers see.
``bench/dqs_delay.py`` gave 15 reversals of 15 carries there, the least carry −0.262 ps, while the
same run timed from the line input to the line output gave none and a least carry of 0.111 ps.
At the far slice ff gave 4 reversals (−0.089 ps) and ff_hot_low 12 (−0.271 ps), and tt kept only
0.096 ps. The runs were the crossed run at ff_hot_high and the bench at the other corners on the
netlists of commit 7b2b567.

The fault has two parts. The switched loads of ``dly_fine`` are MOS gates, whose charge grows as
the threshold falls, while a tap node of ``dly_coarse`` also carries junction and wire
capacitance, so seven fine steps come to 0.97 of a tap at ff_hot_high against 0.87 at ss_wire2x.
The last loaded inverter (8 fins) also drove the 27 fins of the ``clkbuf`` input gate itself, so
the output edge of the line took its shape from the fine load. The delay of ``clkbuf`` grew by 0.3
to 0.9 ps over the seven fine codes of a tap and fell back at each carry, which at ff_hot_high
added 0.36 ps to a fine span that was 0.11 ps short of the tap.

Two restoring inverters now follow the loaded inverter, 6 fins and then 11 fins up and 13 down,
and drive ``clkbuf``, whose delay then grows by at most 0.02 ps over the fine codes of a tap at
tt, ff and ff_hot_high and by 0.15 ps at ss_wire2x, against 0.32 to 0.95 ps before. The light first
stage loads the last fine inverter less, which shortens the fine span by about 1 %. The uneven
second stage shortens the high time that the pair would otherwise add. On the netlists of commit
95b11db the far slice has no reversal at any corner run (tt, ss, ff, ss_wire2x and the crossed
corners ff_hot_low, ss_fast_passives, ff_slow_passives and ff_hot_high), with a least carry of
0.196 ps at ff_hot_high and a largest step of 2.395 ps at ss_wire2x. The line adds 6 to 11 ps of
insertion (6.3 ps at ff, 11.2 ps at ss_wire2x), which training takes up in the strobe code.

The fix removes the ``clkbuf`` part of the fault, not its first part. Seven fine steps are still
0.96 of a tap at ff_hot_high against 0.87 at ss_wire2x, so the margin hot and fast stays small.
The rows hold the mean of the rising and falling delays, as the plan defines the line's delay,
and that mean keeps 0.196 ps at the far slice. Timed on the falling edge alone at the ``clkbuf``
output, the least step is 0.015 ps at ff_hot_high and ff_hot_low, and no single edge steps back
at any corner run. A fine load that tracks a tap node's mix of gate, junction and wire
capacitance would widen that margin, and it has not been tried.

Attempts
--------

The sizes were screened with single-code decks of the line, a 4-fin driver, ``clkbuf`` and its
lumped spine load, timing codes 0, 7, 8 and every carry to ``clk`` at ff_hot_high and ss_wire2x.
Those decks are not kept. The attempts below were then run on the project's benches.

1. Restoring pair of 6 and 12 fins, both stages even. ``bench/dqs_delay.py`` at tt, ss, ff,
   ss_wire2x and the crossed corners gave the same delay figures as the fix to within 0.01 ps, but
   ``bench/line/strobe_duty.py --codes 0,64,127`` gave a far-slice phase of 4.70 to 5.55 ps at ss
   and 5.51 to 6.63 ps at ss_wire2x, against 4.06 to 4.91 and 4.71 to 5.84 ps before, over a
   tenth worse on ``strobe-duty-phase``. The pair added about 0.45 ps of high time at the slow
   corners. It was not taken.
2. Second stage of 11 fins up and 13 down, taken. The same strobe duty bench gave 3.56 to 4.41 ps
   at ss, 4.13 to 5.25 ps at ss_wire2x and 0.00 to 0.15 ps at ff (0.59 to 0.81 ps before).
3. Second stages of 9 and 10 fins each way, and of 12 up with 13 down, were run on the strobe
   duty bench and the line mismatch bench at ff and ss_wire2x. They gave 6.15, 6.33 and 6.05 ps
   of far-slice phase at ss_wire2x and kept more of the phase at ff (0.76, 0.77 and 0.49 ps), so
   none improves on the taken size.

The screening decks set the first stage. With it at 8, 6, 4 and 3 fins the least carry at
ff_hot_high was 0.13, 0.23, 0.33 and 0.38 ps and the largest carry at ss_wire2x 2.41, 2.57, 2.71
and 2.78 ps, so a lighter stage buys margin hot and fast only with more step at ss_wire2x, where
the line mismatch bench's nominal carry is 2.84 ps with the taken size. The same decks showed that
all fine loads on one node leave the ss_wire2x carry over 3 ps, and that a 16-fin last fine
inverter without the restoring pair keeps most of the shift of ``clkbuf``.

The sharper input edge moves the ``clkbuf`` figures of ``bench/line/line_mismatch.py``, which
drives ``dly_fine`` at code 0 from an ideal edge. Its worst part at ff now reads −1.14 ps of own
duty error and −2.34 ps in total (−0.86 and −1.64 ps before), beyond the 1 ps share and the 2 ps
block limit of the plan, while the whole strobe path at ff, whose earlier stages add high time,
has 0.00 to 0.15 ps of far-slice phase. At ss and ss_wire2x the same figures fell, to 3.19 and 3.36
ps of own error on the worst part (from 3.37 and 3.64 ps).
