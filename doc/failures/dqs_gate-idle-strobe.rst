Edges of an undriven strobe
===========================

Outside a burst both DQS pads sit at 0 V through their terminations, so the plain strobe receiver
rests at its own offset (3.7 mV sigma, about 9 mV worst of 50 seeds) with about 0.9 mV rms of noise
at ss on top. A gate that is open then passes whatever that makes, and the step from the static
postamble to idle is itself an edge on parts whose offset is positive. The strobe limiter is now
``d2c_dqs``, which is ``d2c`` with a 6-fin current from ``vbp`` steered by its own outputs into the
``rx_af`` output that is already ahead. The input then has to pass +15 to +22 mV to go high and the
same below zero to go low, so a receiver that is low at the end of the static postamble stays low
while the pads float, for any offset inside the mismatch run. Both thresholds move by the same
amount, so the hysteresis costs delay on both strobe edges and almost no duty, and strobe training
takes the delay out. A deliberate offset would have cost duty instead (about 2 ps a millivolt of
offset on the strobe slope) and an idle detector would have needed its own settling after
power-down. The DQ path keeps the plain ``d2c``.
