clkbuf duty error from the input NAND
=====================================

The first clkbuf cut stretched the clk high time by 4.9 ps at tt and 7.5 ps at ss against its input.
Its input NAND had 8-fin pull-ups against a pull-down stack of two 16-fin devices, so n1 rose 6 ps slower than it fell and that difference passed to every later stage.
The pull-ups were raised to 11 fins, which brings the clk duty error to -1.4 ps at tt.
The run that showed it was the clkbuf bench at tt and ss, driven by dly_fine at code 0 on the full spine load.
