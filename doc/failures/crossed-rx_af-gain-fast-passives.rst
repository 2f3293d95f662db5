rx_af gain below the budget with fast passives at ss
====================================================

At ss_fast_passives (ss models, 0.665 V, 105 C, rscale and cscale 0.85) the front-end bench gave an
``rx_af`` gain of 11.48 dB, under the 12 dB that the amplitude budget needs so that ``d2c`` gets at
least 75 mV from the 19 mV left at the receiver input. The same bench on the same netlists gave
13.44 dB at ss and 13.98 dB at ff_hot_low, which has the same resistor spread on fast devices.

The gain is set by the two resistive loads to ground (1.45 k and 6 k, both scaled by rscale) and the
transconductance of the input and second-stage pairs. The constant-gm bias raises the receiver
supply current by 24% from ss to ss_fast_passives, against the 35% that would hold the current times
the load resistance constant. The gain therefore follows rscale by about 2 dB over the 0.85 to 1.15
spread at ss. In an AC screen of the front-end deck, the gain at ss stayed 1.8 to 2.4 dB above that
at ss_fast_passives for every change tried to the loads, the tails, the sinks and the Gmf pair, so
the fix is enough gain at ss that rscale 0.85 still leaves 12 dB. A first-stage load of 1.8 k was
dropped in that screen, because the operating point of the front-end deck then failed at ff.

Three cuts were run through the front-end bench at every locked and crossed corner. The first raised
the first-stage load to 1.6 k and the second-stage load to 6.5 k. It gave 12.25 dB at
ss_fast_passives, 16.50, 14.11, 18.35 and 14.11 dB at tt, ss, ff and ss_wire2x, and 16.62, 14.38 and
19.79 dB at ss_cold, ff_hot_low and ff_slow_passives. The bandwidth stayed at 8.0 GHz or more
(ss_wire2x) and the ``rx_af`` delay at tt rose from 18.48 to 19.40 ps. The input noise fell at every
corner (557.6 µV at tt against 582.0), the power at tt fell by 1 µW, the ``d2c`` delay moved by less
than 0.3 ps, and the output common mode rose by 12 to 14 mV (202 to 233 mV at the locked corners).
Over ten seeds the worst DQ offset was 7.52, 5.62 and 6.19 mV at ss_fast_passives, ff_slow_passives
and tt, against 7.56, 5.86 and 6.40 mV on the same seeds before. This cut meets the budget at every
corner with 0.25 dB to spare, and it is the one proposed.

The second cut left the second-stage load at 6 k, raised the first-stage load to 1.7 k and took the
Gmf tail from 4 fins to 3, so that the local feedback takes less of the gain. It gave 12.41 dB at
ss_fast_passives and 16.96, 14.36, 19.14 and 14.36 dB at the locked corners, with a bandwidth of at
least 7.8 GHz and an ``rx_af`` delay of 19.11 ps at tt. The DQ offset over ten seeds fell slightly
(7.30 mV at ss_fast_passives against 7.56 mV before). At ff_slow_passives, however, the operating
point of the bench's AC deck was not found: gmin stepping, source stepping and the transient start
all failed, and every node of the deck came out as NaN.

The third cut is the second with the second-stage tail raised from 16 to 18 fins (71 µA). It gave
12.69 dB at ss_fast_passives and 17.31, 14.64, 19.74 and 14.64 dB at tt, ss, ff and ss_wire2x, a
bandwidth of at least 8.1 GHz and an ``rx_af`` delay of 18.93 ps at tt, but its AC operating point
failed at ff_slow_passives in the same way. The second and third cuts were therefore not taken,
although they leave more margin. Their Gmf tail also sits in the context of the planted Gmf fault of
the sign-off configuration, whose patch then no longer applies.
