Fine range of the first dly_fine cut spanned three taps
=======================================================

The first dly_fine had 2-fin inverters loaded by units of a 1-fin pass gate and 1+1 fins of gate, and gave 7F = 29 ps against a tap of 10 ps at tt, so every coarse carry stepped back by about 19 ps.
Each unit was close to the whole load of its node, so the step could not be made small with inverters of the tap size.
The loaded inverters were raised to 9 fins behind a 4-fin buffer, which sets 7F/T near 0.9 at every corner.
The run that showed it swept codes 0, 1, 7, 8, 9 and 127 at tt.
