Count rows with no margin in the wire-load table
================================================

``make wire2x`` flags every row whose margin with the wire loads doubled is
under a tenth of its limit. Two rows are flagged at tt and ss at both wire
loads: ``rx_offset_samples``, whose figure is the 50 seeds that the row asks
for (margin 0), and ``bits_compared``, whose figure is the 128 bits of the
lane's burst against a limit of 127 (margin 1 bit). Neither is a circuit
figure. The benches run exactly the count that the row needs, so the wire
load cannot move them, and no circuit change restores a margin. More seeds
in the offset run (56 for a tenth) or a longer burst (140 bits) would,
at about 12 % more CPU of ``rx_offset`` or 10 % more of the lane.
