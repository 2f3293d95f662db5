.. ============================================================================
.. datasheet.rst : jardq read path datasheet
.. ============================================================================

=======================
jardq read path
=======================

1. Description
==============

jardq receives one x16 byte of an LPDDR-style read at 10 Gb/s per pin with a
differential forwarded strobe at 5 GHz. Each DQ is terminated to ground,
compared against VREF in an active-feedback amplifier, limited to CMOS levels,
delayed per bit and sampled at half rate by two StrongARM samplers that feed
1:4 demultiplexers. The strobe is received by the same amplifier cell, gated,
delayed by a 128-code line and buffered onto a spine driven from its middle.
The design is pre-layout on the ASAP7 low-threshold FinFET models at 0.7 V
±5%, 0 to 105 °C. Every figure below is from schematics with junction areas
and estimated wire loads, and names the run that made it.

2. Ports
========

The analog byte ``jardq_rx`` has the ports below. Codes and controls are full
CMOS levels from the logic.

=====================  ======  ===============================================
Port                   Dir     Description
=====================  ======  ===============================================
``vdd``, ``vss``       supply  0.7 V ±5%
``dq[15:0]``           in      DQ pads, 0 to 250 mV
``dqs_t``, ``dqs_c``   in      strobe pads
``vref``               in      125 mV
``pd_n``               in      low for power-down
``gate_en``            in      read gate, one strobe period for every two bits
``gf[3:0]``            in      gate tap
``code[6:0]``          in      strobe delay, ``[6:3]`` coarse and ``[2:0]`` fine
``dsk<i>_[3:0]``       in      deskew code of bit i
``q<i>_[7:0]``         out     bit i at 1.25 Gb/s, ``[3:0]`` even and ``[7:4]`` odd
``clk_div4``           out     1.25 GHz strobe clock for the logic
``gate_open``          out     state of the read gate
=====================  ======  ===============================================

3. Operation
============

3.1 Read burst
--------------

A read burst is a static preamble of 4 UI with DQS_t low, the data with DQS
toggling every UI and edge-aligned with DQ at the pads, a toggling postamble
of 8 UI and 2 UI of static low. The delayed ``gate_en`` must rise in the
static preamble at least 100 ps before the first strobe edge reaches the gate,
and a ``gate_en`` pulse of one strobe period for every two bits then closes
the gate in the toggling postamble, after the last demux group has been
retimed. The first clock edge after the gate opens samples bit 0, so
``q<i>_0`` always holds the first bit of the burst.

3.2 Power-down exit
-------------------

Power-down stops the bias mirrors, the receivers, ``d2c`` and ``clkbuf``, and
forces the gate shut. The DRAM's first preamble edge must follow ``pd_n``
rising by at least ``t_wake``.

``t_wake`` is 3 ns. It was set from the wake bench (``bench/wake.py``) at
ss_wire2x, in which the DRAM toggles DQS and holds DQ high while ``pd_n``
rises, and each block's settling is read from ``pd_n`` crossing vdd/2. The
table gives that run, made by hand on the netlists of this release.

==========================================  ========
Step at ss_wire2x                           ns
==========================================  ========
bias within 5 mV (``vbp``, ``vbn``)         1.85
``rx_af`` output within 5 mV                1.84
``d2c`` output at its rail                  0.52
strobe at the samplers within 2 ps          1.15
slowest step                                1.85
``t_wake``                                  3.00
margin                                      1.15
==========================================  ========

The lane uses the same ``t_wake`` at every corner, and CI runs the wake bench
at every corner.

4. Results
==========

The figures below are from the ``signoff run`` of this release (``.ci/run``
on a clean clone), one transient of 128 bits of PRBS7 at each corner through
the coupled channel with both aggressors running, after power-down exit. They
are schematic figures. A run of 128 bits proves no low error rate.

===============================================  ======  ======  ======  =========  =========
Figure                                           tt      ss      ff      ss_wire2x  Limit
===============================================  ======  ======  ======  =========  =========
PRBS7 errors in 128 bits                         0       0       0       0          0
eye height at the sampler inputs (mV)            1391    1313    1447    1312       ≥ 100
eye width at the sampler inputs (UI)             0.837   0.777   0.771   0.732      ≥ 0.55
sampling point from the eye centre (UI)          0.045   0.063   0.013   0.084      ≤ 0.08
``rx_af`` output eye height (mV)                 604     492     628     471
power-down exit to the first correct bit (ns)    3.78    3.85    3.73    3.92       ≤ 10
receive energy (pJ/bit)                          0.050   0.045   0.060   0.050      ≤ 0.3 tt
DQ receiver offset, worst of 50 seeds (mV)       6.76    7.46    6.61    7.46       ≤ 25
DQS delay span (ps)                              191     255     154     308        ≥ 100
largest DQS delay step (ps)                      1.92    2.63    1.48    3.31       ≤ 3
===============================================  ======  ======  ======  =========  =========

The sampling point at ss_wire2x and the largest delay step at ss_wire2x miss
their limits and are listed in ``signoff/pending``. The eye of the lane at tt
from the same run is below.

.. image:: lane_eye_tt.png

5. Blocks
=========

The figures below come from the block benches, run by hand at each corner on
the netlists of this release unless a note says otherwise. They are the
plan's estimates made measured, not rows of the specification.

5.1 Receiver
------------

The receiver figures are from ``bench/front_tb.py``: one DQ receiver driven
from 0.5 V behind 40 Ω with 25 ps edges into the termination, ``d2c`` loaded
by a deskew input, and the bias also feeding sixteen quiet receivers.

=====================================  =======  =======  =======  =========
Figure                                 tt       ss       ff       ss_wire2x
=====================================  =======  =======  =======  =========
``rx_af`` gain (dB)                    15.76    13.44    17.36    13.44
``rx_af`` bandwidth (GHz)              12.9     11.6     17.7     10.7
``rx_af`` delay (ps)                   14.0     14.7     12.2     15.9
``rx_af`` power (µW)                   236      223      289      223
``rx_af`` input noise (µV rms)         672      901      612      865
``d2c`` delay (ps)                     17.8     22.3     15.0     28.4
``d2c`` power (µW)                     40.8     33.0     52.5     34.1
bias power, on (µW)                    57.5     57.4     68.7     57.4
bias power, power-down (µW)            14.8     15.0     17.6     15.0
=====================================  =======  =======  =======  =========

The input noise exceeds the plan's 0.5 mV at every corner, and the ``d2c``
delay exceeds its 10 ps. Both enter the link budget, which is not built yet.

5.2 Offset
----------

``bench/rx_offset.py`` draws a threshold shift of 15 mV over the square root
of the fin count for every transistor of ``bias``, ``rx_af`` and ``d2c``, for
50 fixed seeds (1 to 50 for DQ, 101 to 150 for DQS), and finds the DC input
at which the ``d2c`` output crosses. The bench checks on every run that the
shift moves one device's threshold by exactly the amount drawn.

=====================================  =======  =======  =======  =========
Figure                                 tt       ss       ff       ss_wire2x
=====================================  =======  =======  =======  =========
DQ receiver worst (mV)                 6.76     7.46     6.61     7.46
DQ receiver sigma (mV)                 3.26     3.72     3.16     3.72
DQS receiver worst (mV)                7.76     9.19     7.52     9.19
=====================================  =======  =======  =======  =========

5.3 Strobe delay line and clock buffer
--------------------------------------

``bench/dqs_delay.py`` runs all 128 codes of ``dly_coarse`` and ``dly_fine``
driven by a 4-fin inverter and loaded by ``clkbuf`` on the spine. The carry
step is the step from code 8k+7 to 8k+8. The line figures are from the
``signoff run`` of this release; the ``clkbuf`` figures are from
``bench/clkbuf_tb.py``, run by hand on ``dly_fine`` at code 0.

=====================================  =======  =======  =======  =========
Figure                                 tt       ss       ff       ss_wire2x
=====================================  =======  =======  =======  =========
span (ps)                              191.4    254.7    154.4    307.8
largest step (ps)                      1.92     2.63     1.48     3.31
reversals                              0        0        0        0
least carry step (ps)                  1.44     1.72     0.81     1.98
largest carry step (ps)                1.92     2.63     1.28     3.31
coarse tap (ps)                        12.06    16.05    9.72     19.40
fine step (ps)                         1.50     1.99     1.23     2.40
insertion at code 0 (ps)               96.9     133.3    76.2     163.2
``clkbuf`` delay (ps)                  30.9     42.2     24.9     44.2
``clkbuf`` power (mW)                  0.85     0.82     0.87     0.93
=====================================  =======  =======  =======  =========

The coarse tap exceeds the plan's 14 ps at ss and ss_wire2x, and the carry
step at ss_wire2x exceeds the 3 ps limit, which is listed in
``signoff/pending``. The bench drives the line from a 4-fin inverter rather
than the ``dqs_gate`` output stage.

``clkbuf`` charges 2 × 128 fF of spine at 5 GHz, so it draws about twice the
plan's 0.40 mW. Its ``clkb`` duty error is 2.5 ps at ss and 3.0 ps at
ss_wire2x, over the plan's 2 ps, while the two sampling edges stay within
1.8 ps of half a period.

5.4 Samplers, demultiplexers, dividers and gate
-----------------------------------------------

The figures are from ``bench/clocking_tb.py``. The demux bench runs two real
samplers on PRBS7 into two ``demux4`` at the far end of an eight-slice spine
branch with the real ``clkdiv``.

=====================================  =======  =======  =======
Figure                                 tt       ss       ff
=====================================  =======  =======  =======
sampler aperture offset (ps)           5.5      7.4      4.4
sampler clock to q, 1 fF (ps)          19.7     27.3     15.1
sampler clock pin (fF)                 0.92     0.83     1.07
demux errors in 128 bits               0        0        0
``clkdiv`` power (µW)                  245      217      281
gate tap (ps)                          169      232      121
gate tap span (ps)                     2525     3475     1804
gate ``inp`` to ``out`` (ps)           9.7      14.0     7.6
=====================================  =======  =======  =======

The gate bench at tt was run before the last change to the gate's close
counter. ss_wire2x was not run in these benches. The sampler clock pin is
over the plan's 1 fF at ff, and ``clkdiv`` draws more than twice the plan's
0.10 mW because it drives 32 demuxes on each of four lines.

5.5 Deskew
----------

``deskew`` carries two 4-stage chains with keepers and 4-bit switched loads,
followed by nine fixed inverter pairs that match the strobe path's excess
delay, so that the strobe code sits in the middle of the line. Its steps were
measured by ``bench/deskew_tb.py`` before the fixed pairs were added, which
leave the steps unchanged. Code 0 then gave 52.9 ps at tt, and each fixed pair
adds 10.5 ps at tt.

=====================================  =======  =======  =======  =========
Figure                                 tt       ss       ff       ss_wire2x
=====================================  =======  =======  =======  =========
range over 15 steps (ps)               33.78    37.37    33.25    37.04
largest step (ps)                      2.33     2.61     2.45     2.61
least step (ps)                        2.17     2.32     2.11     2.24
reversals                              0        0        0        0
=====================================  =======  =======  =======  =========

6. Channel and DRAM model
=========================

The benches drive the receiver through the project's own model of a 12 mm
package trace, a coupled RLGC ladder of 40 sections with the victim DQ
between two aggressors and a DQS pair 20 ps shorter. Each section has a DC
resistance, the external inductance, five R-L branches for the skin effect and
four R-C branches for the dielectric. The ladder is written by
``bench/channel/gen_channel.py`` and does not scale with the corner. The
figures below are from the ngspice runs of ``tests/test_channel.py`` with
40 Ω at every port.

==============================================  ==============================
Figure                                          Value
==============================================  ==============================
Insertion loss at 5 GHz (10 GHz, 20 GHz)        4.00 dB (6.17 dB, 10.27 dB)
Insertion loss at 5 GHz with 150 fF pads        4.17 dB
Far-end crosstalk at 5 GHz, each neighbour      −26.0 dB
Step delay, DQ and DQS pair                     95.6 ps and 75.6 ps
Pulse response against the FFT of S21           within 0.14% of the peak
==============================================  ==============================

The DRAM driver is 0.5 V behind 40 Ω with 150 fF of pad capacitance and
edges of 25 ps from 10 to 90%. It is high impedance outside a burst.

.. image:: channel_loss.png

7. Open items
=============

Every row of the specification that is not met and every part not built yet
is listed in ``signoff/pending``, which CI prints.
