Offset sweep stalls at the d2c keeper flip
==========================================

With the cross-coupled keeper pair on the d2c output, the DC sweep of the receiver offset run stopped
at the fold of the hysteresis at tt ("timestep too small", reported at xbias.vnc), and 6 of 16 seeds
of the model run gave no offset. A DC sweep has no solution to follow through a fold. The offset run
now ramps the input up and back down in one transient (10 ns each way over 80 mV for DQ) and reads
both trip points, so the offset is their midpoint and the hysteresis is their distance.

The transient still stops now and then while the keeper regenerates, at a time that moves with the
maximum step. Neither gear integration, gmin, rshunt nor more iterations removed it. With the bias
lines from ideal sources it still stops, now reported at the rx_af tail, so it is taken to be a
convergence limit of the device model in that flip rather than a fault of one cell. A stopped run is
repeated at the next maximum step of a short list, and a run that stops at every step fails the
bench.

Once the sign-off options stopped Newton at 0.1 nA and 10 uV, the offset bench at tt
(``signoff sim ... rx_offset --corner tt``) spent 211 of its 417 CPU seconds on stopped runs. Ramp
decks of ``jardq.mismatch`` were then run side by side for each first step, on DQ seeds 1 to 20 and
strobe seeds 101 to 112 at tt and ff (a comparison, not kept as a bench). A 50 ps first step stopped
17 DQ parts of 20 at tt and 20 ps stopped 2. The strobe receiver, with its 6-fin hysteresis,
stopped 8 of 12 at tt and 9 at ff at 20 ps, and none at 10 ps. The first step is now 20 ps for DQ and 10 ps for the
strobe, and the ramp is 5 ns each way instead of 10. The midpoint of the two trips moved by at most
0.15 mV over the 20 DQ seeds at tt, while the hysteresis reads about 1 mV wider because the ramp is
faster. In the clean-clone sign-off run of the release the offset bench took 114 to 137 CPU seconds
a corner, against 210 to 620 before.
