Aperture sweep left decisions open at ss
========================================

The sampler aperture sweep, run inside the lane bench, stopped at ss and ss_wire2x because four and
seven points of the 0.1 ps fine sweep were still balanced 90 ps after the clock. Those points sit
exactly at the flip, where a slow corner regenerates from a tiny imbalance. The fine sweep now leaves
up to twelve such points out of the 31 and takes the flip between the decided ones on each side; it
gives 11.7 ps rising and 11.4 ps falling at ss_wire2x.
