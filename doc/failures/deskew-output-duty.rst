Deskew rise and fall differ with NMOS loads ahead of the output stage
=====================================================================

With NMOS loads on a3, the node that drives the output inverters, outp rose 1.2 ps later than it fell
at code 15 at ff. An NMOS load inverts only above its threshold, so a3 falls slowly from the top and
rises quickly from the bottom, and the output stage turns this into a rise and fall difference. A
larger output PMOS moved the error to code 0 and raised the outp to outn skew to 1.6 ps. Equal NMOS
and PMOS halves at a3 make the load symmetric and bring the error to 0.1 ps at ff. It was shown by the
deskew block bench at tt and ff on the three-node cell.
