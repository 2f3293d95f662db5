rx_af gain below the budget with fast passives at ss
====================================================

At ss_fast_passives (ss models, 0.665 V, 105 C, rscale and cscale 0.85) the front-end bench gave
an ``rx_af`` gain of 11.48 dB, under the 12 dB that the amplitude budget needs so that ``d2c`` gets
at least 75 mV from the 19 mV left at the receiver input. The same bench on the same netlists gave
13.44 dB at ss and 13.98 dB at ff_hot_low, which has the same resistor spread on fast devices.

The gain is set by the two resistive loads to ground (1.45 k and 6 k, both scaled by rscale) and the
transconductance of the input and second-stage pairs. The constant-gm bias raises the currents when
its own resistors fall, but not enough to hold the product, so the gain follows rscale by about
2 dB over the 0.85 to 1.15 spread at ss. The fix belongs to ``rx_af`` and ``bias``: either enough
gain at ss that rscale 0.85 still leaves 12 dB, or bias currents that keep gm times the load
resistance constant over rscale. It is not made here.
