Fixed delay with gate loads did not follow the strobe path over corners
=======================================================================

Nine 1-fin stages loaded by transistor gates, with source and drain on a rail, gave 0.811 of their
tt delay at ff and 1.320 at ss, against 0.791 and 1.348 for the chain of 2-fin pairs that the strobe
path was matched to. A gate load only adds its channel charge beyond threshold, so it adds less at
ss and more at ff. Transistors held off with their drain on the node do the opposite (0.761 at ff),
so four stages of each kind are used, and the cell gives 142.1, 180.2, 242.6 and 280.4 ps at code 0
at ff, tt, ss and ss_wire2x against 141.7, 179.2, 241.5 and 279.8 ps for the old cell. Stages of
2 fins carried too little wire to follow ss_wire2x, which fell about 5 ps short once tt was matched.
It was shown by the deskew block bench at codes 0, 1, 7, 8 and 15 at all four corners.
