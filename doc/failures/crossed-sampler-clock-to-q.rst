Sampler clock to q over 30 ps at the slow corners
=================================================

The sampler bench gave a clock to q of 35.7 ps at ss, 34.1 ps at ss_fast_passives and 33.0 ps at
ss_cold, against the plan's 30 ps with 1 fF on each output. The crossed corners are no worse than
ss, because the StrongARM is a little faster cold, and the smaller load and source resistance at
0.85 gain only 1.6 ps. The miss is therefore one of the slow devices at the low supply, not of a
crossing.

The same command gave 25.6 ps at tt and 19.4 ps at ff, while the datasheet lists 19.7, 27.3 and 15.1
ps at tt, ss and ff for the same sampler schematic. Those figures do not reproduce and need a rerun
before they are quoted again. The fix belongs to the sampler (regeneration and output latch sized
for 30 ps at ss) or to the timing budget, which must then carry the longer clock to q.
