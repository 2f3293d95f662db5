Deskew bench paired output edges with the wrong input edge
==========================================================

The bench took the last input crossing before each output crossing as its source. Once the nine
fixed pairs were in the cell, the delay (179 ps at code 0 and 213 ps at code 15, tt) came close to
and then passed the 200 ps period of the 1010 pattern, so code 15 read 13 ps and the check between
periods failed at code 8 with a 0.39 ps change. Edges are now paired by their count from the start
of the run, and the run has five periods instead of three. It was shown by the bench at tt on the
cell with the fixed pairs.
