Gate close counted on the delayed div4
======================================

The close count took its first step on div4, which reaches the gate only after the strobe line,
``clkbuf`` and ``clkdiv``. At strobe code 64 at tt div4 arrived 264 ps after its strobe edge, so the
count ended after the last postamble edge. rstn then fell at 16.98 ns while that edge was still in
the line, and div2 and div4 each made a runt pulse, which would give ``rx_deser`` an extra word.
With about 60 ps more lag, which higher codes and the slow corners give, the count would never have
ended and the gate would have hung open.

The gate now counts its own inp falling edges with a two-stage Johnson counter that is held at zero
while the gate is shut, so the count matches the edges already passed at any strobe code. arm is
sampled on falling edges 0, 4, 8 and so on after the opening, and the gate closes on the second
falling edge after the sample that finds arm low. A 32-bit read therefore passes rising edges 0 to
18 and closes one strobe cycle before the toggling postamble ends. rstn now falls through a
70 kΩ ramp on 10 fF, 490 ps (ff) to 900 ps (ss_wire2x) after the close, so that the last edge has
left the line and the last div2 pulse is whole before the dividers reset. It still rises within
about 100 ps of the opening, more than 300 ps before the first clk edge. A gate that opens again
less than 1 ns after a close can find the dividers not yet reset, so reads must be spaced by more
than that. The gate no longer uses div4, and its div4 pin was removed.
