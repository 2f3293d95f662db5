Binary coarse stages change the strobe duty with the code
=========================================================

In the binary dly_coarse, the rise and fall delays of the line differ by an amount that depends on which stages are selected.
At ss_wire2x each selected stage moved the rise minus fall delay by about 1.5 ps, with the sign alternating from stage to stage (c3 -1.36 ps, c4 +1.65 ps, c5 -1.47 ps, c6 +1.72 ps), so clkb at the far slice rose from 2.2 ps early to 5.8 ps late against half a period over the 128 codes.

Unequal driving of the two mux inputs was the first suspect, but it is not the main cause.
With both inputs driven alike, the tap chain and a bypass pair of inverters both starting on the previous mux output (132 devices), each selected stage still moved rise minus fall by about 0.8 ps at tt and 1.15 ps at ss_wire2x, independent of its length.
At ss_wire2x the two inputs of the c3 mux then had the same high time, while the mux output was 6.2 ps short of half a period with the bypass enabled and 7.3 ps short with the tap enabled.
The clocked-inverter mux is strongly unbalanced on its own, which the alternating polarity of the stages cancels in pairs, and the enabled branch moved that imbalance.

Most of the movement came from the select lines.
The complement of each select bit came from a 1-fin inverter, and the true bit came straight from the pin, so the select gates of the enabled branch were held by a weak driver on one side and a stiff one on the other, and the output edges kicked the weak one.
Each bit now drives a 4-fin inverter for the complement and a second 4-fin inverter for a local true copy, and only those two reach the mux gates (108 devices).
At ss_wire2x the stages now move rise minus fall by -0.06, +0.64, -0.49 and +0.78 ps, and the far-slice phase spans 0.45 to 3.33 ps over the 128 codes instead of -2.2 to 5.8 ps.
The remaining 0.5 to 0.8 ps a stage on c4 to c6 is still open.
Stages made non-inverting with one bypass inverter lost the cancellation in pairs, so every selected stage added 0.87 ps at tt and the line had 12 ps of rise minus fall at code 0.
The runs that showed it were dqs_delay at all four corners and sweeps of the 16 coarse taps at fine codes 0 and 7 at tt and ss_wire2x.
