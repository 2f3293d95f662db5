Channel transient holding every node
====================================

The first far-end eye run of bench/dram.py (128 bits, 0.5 ps steps) took 790 MB and 75 s, because
ngspice kept all of the ladder's 3,200 node voltages and branch currents. The deck now saves only the
pads it measures, which cut the run to 18 MB and 50 s. Every deck that includes the channel should
name its saved vectors with save before tran.
