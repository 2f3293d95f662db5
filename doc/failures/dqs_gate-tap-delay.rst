Gate tap delay twice the design value
=====================================

The first tap line used 1-fin inverters to drive 20 kohm and 11 fF per tap, sized for 150 ps a tap at
tt. The tt tap sweep gave about 258 ps a tap, because the on-resistance of a 1-fin driver is close to
20 kohm and adds to the resistor. The drivers were made 2 fins and the tap resistor and capacitor
changed to 10 kohm and 12 fF, which gave 152 to 171 ps a tap in the same sweep.
