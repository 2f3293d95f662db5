Deskew step follows the corner with gate-switched loads
=======================================================

Gate-capacitance loads behind transmission gates gave a step 1.57 times larger at ss than at ff, so no
unit size kept every step within 2 to 3 ps at every corner. Such a load tracks the inverter that drives
it, which suits the strobe line but not a step with fixed limits. The loads were changed to NMOS gates
switched through their source and drain, whose inversion charge shrinks with the higher threshold and
lower supply at ss, and the ratio fell to 1.15. It was shown by a four-stage test chain carrying all 15
load units on one node, simulated at codes 0 and 15 at ss and ff.
