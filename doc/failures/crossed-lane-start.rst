Front-end model deck does not start at ff_slow_passives
=======================================================

At ff_slow_passives (ff models, 0.735 V, 0 C, rscale and cscale 1.15) the lane bench stopped in the
block runs of the link model, in the deck that drives ``rx_af`` into ``d2c`` on a PRBS7 pattern with
the bias cell and the 16 quiet receivers on the same bias lines. That deck began its transient from
the operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient op
all failed, ngspice stopped with "Transient op failed, timestep too small" at node ``pad``, and every
node was NaN. The same deck ran at ss_cold, ff_hot_low and ss_fast_passives.

The circuit has that operating point. A DC sweep of the pad drive in 5 mV steps, from 0.25 V (where
the AC deck of the same bench converges) down to 0 V, reaches it with ``vbp`` at 405.0 mV, ``vbn`` at
283.0 mV, ``outn`` at vdd and ``outp`` at 0 V, the state found at the other corners. With a nodeset
on every node at those values the operating point converges without any stepping. From every node at
0 V, Newton iteration failed at every corner, so the deck had only ever started through gmin
stepping, and whether that succeeds is erratic in the corner. At ff, 0.735 V and 0 C it failed with
rscale 1.0 and 1.15 and passed with 0.85, 1.1 and 1.2. At ff_slow_passives it passed when the 16
quiet ``d2c`` copies were removed or written as 16 separate instances, and a nodeset on the bias
lines alone did not rescue it. The fault was in the deck's start, not in the blocks.

The deck now takes its starting point from a power-up run of the same circuit. The supplies and
``pd_n`` ramp from 0 V to vdd in 100 ps with the pad idle low, and the run goes on for 3 ns from
every node at 0 V (uic) with the deck's 1 ps step. The last value of every node is written into the
deck as a nodeset, and its operating point then converges without stepping at every locked and
crossed corner. A nodeset only starts the iteration, so the deck still starts from the DC solution.
The power-up needs the small step: with a 10 ps step it stopped at 78 ps at ff_slow_passives, while
the keepers of the quiet ``d2c`` copies were resolving.

At tt the deck's waveforms moved by at most 40 µV, and every figure of the model bench at tt other
than its CPU times equals that of the last sign-off run. The power-up costs 5 to 8 CPU seconds a
corner in each of the model and lane benches. The AC deck of the same bench still searches its
operating point from zero. It converges at every corner with the present receiver, but it failed in
the same way at ff_slow_passives with two receiver cuts that were not taken, so it carries the same
hazard.

The lane bench at ff_slow_passives then ran to the end. Its figures are given in the table below.

==============================  ================  ==========
Figure                          ff_slow_passives  Limit
==============================  ================  ==========
PRBS7 errors in 128 bits        0                 0
eye height (mV)                 1438.36           ≥ 100
eye width (UI)                  0.8533            ≥ 0.55
sampling point error (UI)       0.0005            ≤ 0.08
model eye height error (%)      2.13              ≤ 20
model eye width error (%)       0.13              ≤ 20
budget margin (mV)              185.5             ≥ 0
training failures               0                 0
==============================  ================  ==========
