Sampler clock pin over 1 fF with ff devices
===========================================

The sampler bench gave a clock pin of 1.04 fF at ff_hot_low and 1.07 fF at ff_slow_passives, as at
ff, against the 1 fF that the plan gives the sampler's clock input. The pin is taken from the charge
of one clock edge divided by vdd. The clock drives 14 fins of gate (the 8-fin tail, the two 2-fin
output precharge devices and the two 1-fin internal precharge devices) and its own wire load, and ff
devices carry the most gate charge per fin.

The first cut halved the output precharge devices (``Npcp`` and ``Npcn``) from 2 fins to 1. They
only have to bring ``lop`` and ``lon`` back to vdd within the low half of the strobe, and the
smaller devices also load those nodes less while the latch regenerates. The clock pin fell to 0.911
fF at ff_hot_low, 0.941 fF at ff_slow_passives and ff, 0.815 fF at tt, 0.735 fF at ss and 0.885 fF
at ss_wire2x. Every other figure of the bench improved at every corner: the aperture offset by 0.2
to 0.4 ps, the clock to q by up to 0.5 ps (25.29 ps at tt, 42.15 ps at ss_wire2x) and the minimum
input by 6 to 25 mV at tt, ss and ss_wire2x. The demultiplexer bench, which runs two samplers and
two ``demux4`` on 128 bits of PRBS7, read every bit at ss_wire2x. Its data setup margins grew by up
to 2.3 ps and its data hold margins fell by up to 2.2 ps, which leaves at least 104.6 ps. Its least
divider setup of the rising demultiplexer, however, fell from 18.41 ps to 0.78 ps. Over the rest of
the burst that margin is 18.19 ps, within 0.3 ps of the figure before, and the 0.78 ps comes from
one closing of the phase register at 0.717 ns, the first cycles after the divider is released, which
has no divider edge near it on the cell before. At tt the same bench read every bit and gave every
margin within 0.7 ps of the tt figures of the crossed-corner results, with a divider setup of 51.54
ps. The first cut therefore meets the clock pin at every corner run, but it is not taken until that
start-up event is understood, because the bench reports it as the margin.

The second cut took the tail from 8 fins to 7 and kept the precharge devices. It was screened with
the pin deck alone, which gave 0.999 fF at ff and ff_slow_passives, 0.972 fF at ff_hot_low and 0.866
fF at tt. It holds the pin under 1 fF by 0.001 fF only and weakens the tail that sets the clock to
q, so it was not carried further.
