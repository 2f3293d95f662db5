Fine step grows with the code
=============================

The fine step is not constant over the eight fine codes.
Through the binary coarse line at coarse code 0, the first and last fine steps were 0.70 and 1.01 ps at ff and 1.38 and 2.05 ps at ss_wire2x, with 1-fin pass gates and 3+3 fins of gate in each unit.
Pass gates of 2 fins only brought the ratio of last to first step from about 1.5 to 1.2 at ss_wire2x while adding fixed load, so the resistance of the pass gate is not the main cause, and they were not kept.
The carry step from code 8k+7 to 8k+8 is therefore sized on the mean fine step. With the coarse tap now 9 ps at tt, the last fine step and the carry both stay under the 3 ps limit.
The loaded inverters were set to 10 fins, which puts the carry between 0 and 3 ps at every corner with the fine step at about one eighth of a tap.
The merge of each code weight into one device was not made, because the net of each unit carries the wire load that lets the fine step follow the tap at ss_wire2x.
The runs that showed it were dqs_delay at all four corners. At ss_wire2x the largest step is now 2.51 ps and the carry runs from 1.71 to 2.51 ps.
