Binary coarse stages change the strobe duty with the code
=========================================================

In the binary dly_coarse, the rise and fall delays of the line differ by an amount that depends on which stages are selected.
At ss_wire2x each selected stage moved the rise minus fall delay by about 1.5 ps, with the sign alternating from stage to stage (c3 -1.35 ps, c4 +1.65 ps, c5 -1.46 ps, c6 +1.71 ps), so clkb at the far slice rose from 2.3 ps early to 5.8 ps late against half a period over the 128 codes.
Muxes of 3 PMOS fins made it worse.

Unequal driving of the two mux inputs is not the main cause.
With both inputs driven alike, the tap chain and a bypass pair of inverters both starting on the previous mux output (132 devices), each selected stage still moved rise minus fall by about 0.8 ps at tt and 1.15 ps at ss_wire2x, independent of its length.
At ss_wire2x the two inputs of the c3 mux then had the same high time (-0.67 and -0.69 ps against half a period), while the mux output was 6.2 ps short with the bypass enabled and 7.3 ps short with the tap enabled.
The clocked-inverter mux is therefore strongly unbalanced on its own, which the alternating polarity of the stages cancels in pairs, and the enabled branch moves that imbalance by about 1 ps.
The likely path is the disabled branch, whose input toggles before the output edge when the tap is enabled and after it when the bypass is enabled, and which reaches the output through the off select device.
Stages made non-inverting with one bypass inverter lost the cancellation, so every selected stage added 0.87 ps at tt and the line had 12 ps of rise minus fall at code 0.
The 100-device line was kept, and this is still open.
A mux whose disabled input is held still, and whose two enabled paths look the same to the output, is the next candidate.
The runs that showed it were dqs_delay at all four corners and sweeps of the 16 coarse taps at fine codes 0 and 7 at tt and ss_wire2x.
