Output window of demux4 opened late at ss_wire2x
================================================

With the output latches open while ck and the registered phase were both high, the phase went
through the register, a gate, the phase slave, a NAND and an inverter in the half period after
capture. At ss_wire2x the window opened late, and q3 took the new bit and fell back to the old one as
its latch closed (2 errors in 128 bits). The window is now the low half of pclk
gated by the phase slave, which is clocked by pclk itself, so the phase has settled before the window
opens and the window cannot glitch. The same run lost bit 0 because the first strobe pulse at the far
slice lasted 73 ps, which left the 1-fin master of the first stage 34 ps to take the sampler output,
and that pass gate now has 2 fins. It was shown by the demux4 bench at tt and ss_wire2x.
