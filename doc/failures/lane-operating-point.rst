Lane operating point did not converge
=====================================

The first whole-lane deck stopped in its operating point with trouble at a node of the gate's tap
line, after nine minutes of source and gmin stepping. The latches of the gate, the dividers and the
demuxes have several stable states, and the bias core has a start-up path, so a single operating
point is ill-posed. The lane and wake decks now power up from zero: the supplies ramp in 100 ps and
the transient starts with uic, and the bench waits for the bias before the burst.
