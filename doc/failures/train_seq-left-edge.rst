Strobe fine search took an early bit's right edge for a left edge
=================================================================

The fine search of the left eye edge swept a window of strobe codes in which a bit that arrives
early already showed its right edge, and counted that edge as the left one. Only the bits whose
coarse left edge is the latest now take part in the left-edge search.
