Strobe limiter outputs high too long
====================================

``d2c_dqs`` was first drawn from ``d2c`` before that cell's output duty was corrected, and it kept
the old output stage (2-fin first pull-ups, 3-fin output pull-ups, no coupling between yp and yn).
Behind the strobe receiver its falling edge then lagged its rising edge by 8.4 ps at ss_wire2x,
7.1 ps at ss, 4.1 ps at tt and 2.5 ps at ff, which is duty error on the strobe that samples the odd
bits. The hysteresis itself moved the two edges by nearly the same amount. The output stage now
follows ``d2c``: 3-fin first pull-ups, 2-fin output pull-ups and a pair of 1-fin inverters that
couple yp and yn. The two edges then agree within 0.7 ps at every corner, and the hysteresis costs
9 to 14 ps on both edges against ``d2c`` with under 1 ps of duty.
