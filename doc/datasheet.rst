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

TWAKE_SECTION

4. Results
==========

RESULTS_SECTION

5. Blocks
=========

BLOCKS_SECTION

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
