Gate tap loads of transistor gate capacitance
=============================================

The first cut of the 64-code gate tap loaded its ramp nodes with PMOS gate capacitors whose source
and drain sat on the code bit, so that no switch was needed. At tt the step was only 9.3 ps while
code 0 already lagged gate_en by 530 ps, because the gate capacitance of an unselected device is
close to that of a selected one in this kit. The loads are now ideal capacitors behind NMOS switches,
which gave about 50 ps a step over 119 ps of insertion in the same tt sweep of codes 0 to 63.
