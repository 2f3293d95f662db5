d2c outputs stay high too long
==============================

Behind an rx_af with no duty error of its own, both d2c outputs stayed high 3.6 ps longer than half a period at tt and 9.3 ps longer at ss_wire2x.
The mirror nodes xp and xn swing only from 0 V to about 0.6 V, slewed by the 30 uA of one input device, and the first inverters sit on them with a threshold that follows vdd rather than that swing.
Their 2-fin pull-up behind the 4-fin header and the 3-fin pull-up of the output inverters both lengthened the high time.
Resizing alone does not hold the error within 1 ps over the corners.
With the first pull-ups at 3 fins, a 6-fin header and 2-fin output pull-ups the error was -1.0 ps at tt, -2.5 ps at ff and +1.2 ps at ss_wire2x, because the error in time scales with the slew of xp while the offset of the threshold moves with the corner.
The first inverters are now cross-coupled through a pair of 1-fin inverters between yp and yn, which makes the late edge of one output cross with the early edge of the other, with the first pull-ups at 3 fins and the output pull-ups at 2 fins.
The coupling costs about 4 ps of delay and 4 uA of supply at tt.
The runs that showed it were d2c_duty at all four corners and sizing sweeps of the output stage at tt, ff, ss and ss_wire2x.
