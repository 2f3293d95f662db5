Fine loads switched at their source and drain do not track the taps
===================================================================

A fine stage was tried with its loads as bare gate capacitance on the loaded nodes, each NMOS and PMOS load switched by driving its source and drain to the rail that inverts it or to the one that does not.
It was linear to 0.04 ps a step at tt, and it needed 32 devices against 70.
Its step over the coarse tap, however, was 0.145 at ff and 0.085 at ss_wire2x, because only the part of the swing beyond the threshold adds charge, which shrinks at low supply and high threshold, and because the loads carry none of the wire that doubles in the taps at ss_wire2x.
The loads behind pass gates were kept, each unit on a net of its own so that it carries a wire load like a tap node.
The runs that showed it swept codes 0, 3, 4, 7, 8 and 16 at tt, ff and ss_wire2x.
