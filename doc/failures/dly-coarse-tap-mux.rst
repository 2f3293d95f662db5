Tap mux of the first dly_coarse cost most of the line's run time
================================================================

The first dly_coarse tapped a chain of 16 inverter pairs into a four-level tree of clocked-inverter muxes, with a dummy load on every inner node to balance the mux inputs.
It held 226 devices, and the four mux levels alone added about 42 ps of insertion.
The line is now four binary stages of 1, 2, 4 and 8 inverter pairs, each followed by one 2:1 mux that takes either the stage or its input, which gives 100 devices and the same 16 taps.
A tap inverter now drives one gate instead of two, so the tap fell from 12.1 ps to 9.0 ps at tt, and the fine stage was resized to it.
The two inputs of each mux are not driven alike (a tap inverter against the previous mux), so each stage adds a small fixed error to its weight, which shows as a spread of the coarse steps by code.
At ss_wire2x the steps ran from 15.4 ps to 16.2 ps with 2-fin muxes and from 14.1 ps to 16.2 ps with 3-fin muxes, so the muxes stay at 2 fins.
The runs that showed it swept the 16 coarse taps at fine code 0 at ss_wire2x.
