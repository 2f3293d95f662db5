Channel delay from a short FFT window
=====================================

The generator first measured the 50 % step delay of each trace from a square wave of 8 ns period, and
the DQS pair came out 20.0 ps ahead of the victim while the ngspice transient of the written deck gave
20.3 ps, with both delays 0.9 ps longer. The skin-effect branches leave a slow tail after every edge,
so the falling edge of the previous half period had not settled when the next step arrived. The window
is now 128 ns, and the generator's delays agree with the ngspice step of tests/test_channel.py within
0.01 ps.
