Gate search from start codes at the ends of the range
=====================================================

``make gate-sweep`` trains from start codes 0, 16, 32, 48, 60 and 63 against gate start phases of
-350 to 1450 ps, 222 runs a corner. 51 (tt), 43 (ss), 79 (ff) and 43 (ss_wire2x) of them ended
with ``train_fail``. Start codes 0, 60 and 63 gave 50, 43, 61 and 43 of these, and start codes 16
to 48 gave 1, 0, 18 and 0.

There were two causes. The coarse batch around the start read was cut at code 0 and code 63, and a
batch of fewer than four taps can cross a single late-count boundary, so the tap size was never
measured. From code 0 with the gate 650 ps late at tt, for example, the batch held codes 0, 4 and
8 with late counts 4, 5 and 5. The second cause was a placement out of the code range. It moved the
search to the next word cycle, which then had to find two boundaries again. At ff the gate line
spans 1862 ps, only 262 ps more than a word, so a placement there can fall within 450 ps of code 63
and the second boundary is out of reach. The 18 ff runs from start codes 16 to 48 failed in this
way, with the last pass starting at code 57 to 59 and finding a single boundary.

The tap size from the first batch that crosses two boundaries is now kept, and every later pass
needs only the boundary at the end of the preamble and three fine reads above it. Until the tap size
is known, a start read without room for four taps at a range end (five when it reads on time, since
it may sit anywhere in the preamble) moves a word cycle. It moves earlier when the room below runs
out and later when the room above runs out, with a number of taps per late count chosen so that the
next start read lands 300 ps before to 1450 ps after the first data edge for taps of 110 to 260 ps.
The models have taps of 118 (ff) to 241 ps (ss_wire2x). The top tap of a batch and the fine reads
stop at code 63 instead of being left out, and a placement one code past either end is taken at
that end, at most 60 ps off. All 222 runs now train at every corner, the cold-start codes and cycles
are unchanged at all four corners, and the longest sweep run takes 918 cycles (915 before).

A first version asked four taps of every start read and moved a placement at code -1 to the word
cycle before. It left 4 runs at ff failing (start code 48 at -350 to -250 ps, where four taps of
118 ps from deep in the preamble crossed one boundary, and start code 63 at 0 ps, where the
boundary above the placement in the word cycle before lay at code 63).
