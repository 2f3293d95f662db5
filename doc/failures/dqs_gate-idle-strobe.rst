Edges of an undriven strobe
===========================

Outside a burst both DQS pads sit at 0 V through their terminations, so the plain strobe receiver
rests at its own offset (3.7 mV sigma, about 9 mV worst of 50 seeds) with about 1.3 mV rms of noise
at ss on top (0.7 mV at tt). A gate that is open then passes whatever that makes, and the step from
the static postamble to idle is itself an edge on parts whose offset is positive. The strobe limiter
is now ``d2c_dqs``, which is ``d2c`` with a 6-fin current from ``vbp`` steered by its own outputs
into the ``rx_af`` output that is already ahead. In a slow sweep the input then has to pass about
+17 mV at ff, +21 mV at tt and +45 mV at ss to go high, and the same below zero to go low. The
plain ``d2c`` reads 3.5 mV (ff) to 9.8 mV (ss_wire2x) each way in the same sweep, from the sweep's
own delay and the coupling of its output stage. A receiver that is low at the end of the static postamble therefore stays low while the pads float,
for any offset inside the mismatch run. Both thresholds move by the same amount, so the hysteresis
costs delay on both strobe edges (9 to 14 ps) and under 1 ps of duty, and strobe training takes the
delay out. A deliberate offset would have cost duty instead (about 2 ps a millivolt of offset on
the strobe slope) and an idle detector would have needed its own settling after power-down. The DQ
path keeps the plain ``d2c``.
