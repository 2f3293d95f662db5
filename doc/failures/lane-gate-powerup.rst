Read gate powered up open
=========================

The first probe runs held pd_n high from time zero, and the gate latch came up open. It passed the
undefined strobe of the floating pads, the dividers left reset before the preamble, and the burst
was read three bits out of place. The gate is forced shut only while pd_n is low, so every lane run,
probes included, now starts in power-down and raises pd_n before the burst, as the logic does.
