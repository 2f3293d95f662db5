Wake bench read settling against a final value not yet reached
===============================================================

On the cells of this release the wake bench first gave 1.85 ns of bias settling at ss_wire2x and
2.64 ns of rx_af settling at ff. Each final value was the median of the last 2 % of a 40-bit burst,
which ends 3.4 ns after pd_n rises, and the bias was still moving then. At ss_wire2x vbp undershoots
to 304.2 mV 1.6 ns after pd_n and recovers towards its operating point of 312.9 mV with a time
constant of about 1.4 ns, so the run ended 3.0 mV short of it. At ff vbp rises from 376 mV to
387.0 mV over 6 ns, and the rx_af output follows it down from 448 mV to 404.5 mV, 4.6 mV below the
value that the short run took as final. Both settling times were read against values that the run
had not reached.

Fix
---

The bias is now read against its operating point with pd_n high (``lanedeck.bias_point``). The burst
holds DQ high for 100 bits, and every other final value must agree with the same stretch 1 ns
earlier to a tenth of its tolerance (0.5 mV, 0.2 ps), or the bench fails. At the end of the longer
runs vbp and vbn lie within 0.1 mV of the operating point at both corners.

The runs before and after the fix (``bench/wake.py``, run folders ``build/wake/ss_wire2x`` and
``build/wake/ff``) gave the settling times below, in ns after pd_n.

======================================  ==========  ==========  ==========  ==========
Step                                    ss_wire2x   ss_wire2x   ff          ff
                                        40 bits     100 bits    40 bits     100 bits
======================================  ==========  ==========  ==========  ==========
bias within 5 mV (vbp, vbn)             1.853       2.651       1.556       1.766
rx_af output within 5 mV                1.148       2.281       2.641       3.273
d2c output at its rail                  0.533       0.533       0.289       0.289
strobe at the samplers within 2 ps      1.326       1.326       0.708       0.708
slowest step                            1.853       2.651       2.641       3.273
margin to t_wake (3 ns)                 1.147       0.349       0.359       -0.273
======================================  ==========  ==========  ==========  ==========

The slow bias tail itself is not fixed. With the final values reached, the slowest step exceeds
t_wake by 0.27 ns at ff and leaves 0.35 ns at ss_wire2x. t_wake has not been changed.
