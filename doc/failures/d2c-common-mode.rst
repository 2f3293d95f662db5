d2c stalls when the bias current is low
========================================

The first d2c was a PMOS pair with diode and bleed loads feeding one inverter chain per side. In the
offset run at tt with three seeds, two seeds left both outputs low over the whole DQ sweep, and the
third gave 28 mV. The diode nodes rest at an NMOS gate-source voltage set by the tail current, so a
bias 20 to 30 % low put both of them below the threshold of the first inverters. d2c is now two
mirrored five-transistor halves, whose outputs move with the differential input and not with its
common mode.
