Gate tap fall slower than its rise
==================================

In the first cut with fast discharge, the second ramp was pulled down by an inverter whose input
was the first ramp itself, so its pull-down turned on as slowly as the first ramp rose and then had
to empty some 180 fF of code capacitors. At code 63 arm fell 821 ps later after gate_en fell than
it rose after gate_en rose (tt), which would move the close of a long burst by one div4 cycle.
Two inverters now square the first ramp before it drives the second stage, and both pull-downs have
16 fins. Over a 5.5 ns gate_en pulse the fall now exceeds the rise by at most 58 ps at code 63 (ss)
and 26 ps (ff), which is small against the four strobe cycles in which arm may fall before the
close.
