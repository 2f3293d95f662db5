Offset sweep stalls at the d2c keeper flip
==========================================

With the cross-coupled keeper pair on the d2c output, the DC sweep of the receiver offset run stopped
at the fold of the hysteresis at tt ("timestep too small", reported at xbias.vnc), and 6 of 16 seeds
of the model run gave no offset. A DC sweep has no solution to follow through a fold. The offset run
now ramps the input up and back down in one transient (10 ns each way over 80 mV for DQ) and reads
both trip points, so the offset is their midpoint and the hysteresis is their distance.

The transient still stops now and then while the keeper regenerates, at a time that moves with the
maximum step. Neither gear integration, gmin, rshunt, abstol nor more iterations removed it, and the
run passes when the bias lines come from ideal sources, so it is taken to be a convergence limit of
the model in that flip. About one run in four stops at any one step at tt. A stopped run is repeated
at the next of seven maximum steps (50 ps down to 10 ps), and a run that stops at all seven fails the
bench. At tt the 100 runs of the 50-seed offset bench cost 444 CPU seconds with the repeats, against
202 at ss_wire2x.
