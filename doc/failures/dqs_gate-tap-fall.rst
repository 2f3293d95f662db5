Gate tap fall slower than its rise
==================================

In the first cut with fast discharge, the second ramp was pulled down by an inverter whose input
was the first ramp itself, so its pull-down turned on as slowly as the first ramp rose and then had
to empty some 180 fF of code capacitors. At code 63 arm fell 821 ps later after gate_en fell than
it rose after gate_en rose (tt), which would move the close of a long burst by one div4 cycle.
Two inverters now square the first ramp before it drives the second stage, and both pull-downs have
16 fins. The rise and fall delays then agree within 10 ps at code 63 at ss_wire2x and ff, over a
12.8 ns gate_en pulse.
