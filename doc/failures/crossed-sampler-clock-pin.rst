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

The third attempt looked into the start-up event of the first cut instead of trying another cut. The
demultiplexer bench was run at ss_wire2x on an unchanged scratch clone of the tree and on a clone
with the first cut, both recorded with commit 37ac045, each with ``PYTHONPATH=model .venv/bin/python
bench/demux4_tb.py --corner ss_wire2x`` and a run folder of build/demux4_base_ss_wire2x or
build/demux4_smp1_ss_wire2x. Both runs read every bit and repeated the earlier figures exactly, with a
divider setup of 18.41 ps on the unchanged cell and 0.78 ps on the cut. The burst deck of each run was
then run again to 1.5 ns with the divider, its reset and the phase register of the rising
demultiplexer saved (build/probe_base_ss_wire2x and build/probe_smp1_ss_wire2x in the same copies).
The event is present on the unchanged cell as well. The divider is released at 0.411 ns, and the
first strobe edge at 0.606 ns moves ``div2`` and ``div4`` together, which reach the far slice at
0.7167 ns. The first high phase of the strobe lasts only 75 ps at the drive point, against 95 to 98
ps later in the burst, because its rising edge is the first to charge the spine. The phase register
therefore closes at 0.7166 ns, on top of that divider step, while at every later closing the divider
edges lead by at least 18 ps. On the unchanged cell the select edges arrive 0.1 ps after ``pclkb``
falls and before ``pclk`` rises at 0.7307 ns, and the bench counts an edge in that interval in
neither the setup nor the hold, so it reported nothing there. The lighter strobe load of the first
cut brings them 0.9 ps earlier, just ahead of the fall of ``pclkb``, where the bench counts them as
0.78 ps of setup. The phase register behaves the same on both cells. At that closing ``div2_m`` is at
0.21 and 0.22 V and ``div4_mb`` at 0.49 V of the 0.665 V supply, the register keeps the value it held
before the release and restores ``div4_mb`` by 0.80 ns, and it takes the divider at the next opening
(``div2_m`` crosses at 0.856 ns on both). Its ``sel``, ``load`` and ``open`` nodes first switch at
1.195, 1.223 and 1.266 ns on both cells, within 0.4 ps of each other. The 0.78 ps is therefore the
first strobe cycle of the bench landing on the first divider step, which the unchanged cell has too,
and not a loss of divider margin from the cut. The figures that compare the two cells are 18.19 ps
against 18.41 ps over the rest of the burst. The first cut is left with no open finding at
ss_wire2x, but the bench will report 0.78 ps for it until the first closing after the release is
left out of its divider margins.
