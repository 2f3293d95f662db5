Deskew rise and fall drift apart with keepers on the first stage only
=====================================================================

With keepers only on a1 and b1 and the NMOS loads of bits 0 to 2 on a1 and a2, outp rose 3.2 ps
earlier than it fell at code 7 and 3.9 ps at code 15 (tt), against 0.6 ps at code 0. An NMOS load
slows the falling edge of its node, and a2 acts on the delay more than a1, so the two nodes no longer
cancel once the complementary chains are free to differ. Keepers after each loaded pair (a2 and b2,
a4 and b4) hold rise and fall within 0.4 ps at every code at tt and within 0.7 ps at ss_wire2x. It
was shown by the deskew block bench at codes 0, 1, 7, 8 and 15 at tt.
