Divider decode ahead of the phase register short of setup at ss_wire2x
======================================================================

A lean demux4 decoded div2 and div4 with a NOR and a NAND and registered only the result. At
ss_wire2x the rising demux read 36 errors in 128 bits with 0.04 ps of setup at the phase register.
The dividers reached the far slice 96 to 101 ps after clk, and the two gates, driven by the slow
divider edges at the end of the spine, added 36 to 56 ps. The register now takes div2 and div4
directly through pass gates on both rails, and the phase is decoded after it. It was shown by the
demux4 bench at tt, ff and ss_wire2x.
