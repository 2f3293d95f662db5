Divider outputs too slow for the demux selects
==============================================

The first clkdiv buffered its outputs with 12-fin inverters behind the reset NAND and an inverter. With
the divider lines loaded by the spine wire and 32 demux pins, div2 and div4 reached the far bit slice
78 ps after clk in the tt demux bench, which left the rising demux 22 ps to settle its selects before
ckb, and the run returned 34 errors in 128 bits. The drivers were tapered to 24 fins and div2 and div4
are now taken from the slave node ahead of the reset gate, which brought the delay to about 50 ps.
The demux was changed as well (see the demux4 note), because a faster divider alone still left no
margin at ss.
