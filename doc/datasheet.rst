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
``gf[5:0]``            in      gate delay, ``[5:2]`` coarse tap, ``[1:0]`` fine step
``gate_clr``           in      shuts the gate and resets the dividers
``code[6:0]``          in      strobe delay, ``[6:3]`` coarse and ``[2:0]`` fine
``dsk<i>_[3:0]``       in      deskew code of bit i
``q<i>_[7:0]``         out     bit i at 1.25 Gb/s, ``[3:0]`` even and ``[7:4]`` odd
``clk_div4``           out     1.25 GHz strobe clock for the logic
``gate_open``          out     state of the read gate
=====================  ======  ===============================================

The logic ``jardq_ctrl`` (``rtl/``) drives every code and control on the
625 MHz word clock and reads ``q`` on the falling edge of ``clk_div4``.

==================  =============  ================================================
Module              Clock          Job
==================  =============  ================================================
``rx_deser``        ``clk_div4``   pairs two groups of ``q`` into a 16-bit word
                    falling        per DQ, 4-entry FIFO with Gray pointers
``train_seq``       word clock     gate, strobe centring, per-bit deskew,
                                   re-centring, verification, time-outs and flags
``pd_ctrl``         word clock     power-down entry and exit, ``t_wake`` counted
``prbs7``           word clock     generator and per-bit checker
``regs``            word clock     codes, overrides, status and counts
``jardq_ctrl``      both           top of the logic
==================  =============  ================================================

3. Operation
============

3.1 Read burst
--------------

A read burst is a static preamble of 4 UI with DQS_t low, the data with DQS
toggling every UI and edge-aligned with DQ at the pads, a toggling postamble
of 8 UI and 2 UI of static low. The delayed ``gate_en`` arms the gate latch,
which opens while DQS is low, so the first clock edge after opening samples
bit 0 and ``q<i>_0`` always holds the first bit of the burst. Once the
delayed ``gate_en`` falls, the gate counts its own strobe falling edges and
closes on a div4 boundary inside the toggling postamble. ``rstn`` then falls
slowly (0.5 to 0.9 ns), after the last group has been retimed, so reads must
be spaced by at least 1 ns of closed gate. ``gate_clr`` shuts a gate that was
left open, for example by a training read that arrived late.

The strobe receiver uses its own ``d2c_dqs``, which is ``d2c`` with
hysteresis. Outside a burst both DQS pads sit at 0 V through the
termination, and the hysteresis (±16 mV at ff to ±46 mV at ss_wire2x at the
pads) is larger than the worst receiver offset and its noise, so an undriven
strobe makes no edge. Both thresholds move together, so the cost is 9 to
14 ps of delay on both edges and under 1 ps of duty.

3.2 Power-down exit
-------------------

Power-down stops the bias mirrors, the receivers, ``d2c`` and ``clkbuf``, and
forces the gate shut, while the logic keeps every code. The DRAM's first
preamble edge must follow ``pd_n`` rising by at least ``t_wake``, which
``pd_ctrl`` counts as two word cycles (3.2 ns).

``t_wake`` is 3 ns. It was set from the wake bench (``make wake``, which
runs ``bench/wake.py``) at ss_wire2x, in which the DRAM toggles DQS and holds
DQ high while ``pd_n`` rises, and each block's settling is read from ``pd_n``
crossing vdd/2. The table gives that run, made on the netlists of the
previous release. The wake bench is not part of CI and was not rerun on the
cells of this release. The lane, which CI runs at every corner, starts in
power-down and checks the first correct bit against ``t_wake``.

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

3.3 Training
------------

``train_seq`` trains from cold in four phases: the read gate with two-word
reads, strobe centring over the 128 strobe codes, per-bit deskew of all bits
at once, and a re-centring with a verification read. Every phase has a
time-out, a bit whose eye is not found or whose deskew runs out of range
raises its flag, and training then ends with ``train_fail`` set. The logic
bench (``make logic``) closes the loop around real-number models of the 16
bits, the strobe path and the DRAM, which carry the assertions of the
plan.

The gate search works from any start code. A batch of coarse taps around
the start read crosses two late-count boundaries, which give the tap size,
and the gate is placed 250 ps before the first data edge from the boundary
at the end of the preamble, in the word cycle that holds it. A start read
too close to code 0 or code 63 for such a batch first moves by a word
cycle. ``make gate-sweep`` trains from start codes 0, 16, 32, 48, 60 and 63
with the gate starting 350 ps before to 1450 ps after the first data edge
in 50 ps steps, 222 runs a corner. The table gives the runs that ended with
``train_fail`` and the longest training of the sweep, from ``make gate-sweep``
at commit 63d1436 on the parameter files of commit 65aa2ad.

==============================  ======  ======  ======  =========
Start codes                     tt      ss      ff      ss_wire2x
==============================  ======  ======  ======  =========
16, 32 and 48 (111 runs)        0       0       0       0
0, 60 and 63 (111 runs)         0       0       0       0
longest training (cycles)       848     974     841     961
==============================  ======  ======  ======  =========

The edge and deskew arithmetic scans the bits one a word cycle with running
maxima, and the gate placement takes three word cycles, so that every path
of ``train_seq`` fits one word cycle at the slow corner (section 4.6). This
adds 49 cycles to a training from cold against the single-cycle arithmetic
of commit 65aa2ad. Every code trained in the 18 cases of the logic bench is
the same, and the sweep above still ends without ``train_fail``. Its trained
codes were not compared with the earlier sweep.

4. Results
==========

The figures below are from the ``signoff run`` made by ``.ci/run`` on a clean
clone of commit 9498510. Each lane is one transient of 128 bits of PRBS7 at
its corner through the coupled channel with both aggressors running, after
power-down exit, on the codes that the logic trained on the model at that
corner. Lane and block figures are schematic figures (S), and model figures
(M) come from the link model built on the same run's block simulations. A
run of 128 bits proves no low error rate.

===============================================  ===  ======  ======  ======  =========  =========
Figure                                           Src  tt      ss      ff      ss_wire2x  Limit
===============================================  ===  ======  ======  ======  =========  =========
PRBS7 errors in 128 bits simulated               S    0       0       0       0          0
eye height at the sampler inputs (mV)            S    1375    1304    1439    1311       ≥ 100
eye width at the sampler inputs (UI)             S    0.842   0.788   0.772   0.766      ≥ 0.55
sampling point from the eye centre (UI)          S    0.018   0.019   0.009   0.028      ≤ 0.08
the same, predicted by the model (UI)            M    0.003   0.016   0.005   0.019
``rx_af`` output eye height (mV)                 S    633     527     663     516
model against lane, eye height (%)               M    1.75    1.79    2.08    1.14       ≤ 20
model against lane, eye width (%)                M    2.13    5.61    1.27    8.31       ≤ 20
power-down exit to the first correct bit (ns)    S    3.78    3.85    3.73    3.91       ≤ 10
receive energy (pJ/bit)                          S    0.044   0.040   0.054   0.044      ≤ 0.3 tt
budget margin at the ``rx_af`` output (mV)       M    141.5   144.9   44.4    141.7      ≥ 0
the same, ``front_budget`` bench (mV)            M    141.5           44.4               ≥ 0
budget margin at the sampler inputs (mV)         M    665     525     721     354        ≥ 0
timing margin at 1e-12, estimate (UI)            M    0.617   0.612   0.554   0.598      ≥ 0.3 str.
training time from cold (µs)                     M    1.29    1.29    1.03    1.29       ≤ 2
bits failed by training                          M    0       0       0       0          0
trained strobe code                              M    65      53      79      43
trained gate code                                M    17      12      24      10
DQ receiver offset, worst of 50 seeds (mV)       S    6.63    7.28    6.50    7.30       ≤ 25
DQS delay span (ps)                              S    144     195     114     249        ≥ 100
largest DQS delay step (ps)                      S    1.39    1.83    1.14    2.34       ≤ 3
===============================================  ===  ======  ======  ======  =========  =========

The 1e-12 margin assumes 1 ps rms random jitter and 1 mV rms input noise on
the worst-offset part of 16 seeds, Gaussian, over 357 bits of PRBS7 by
superposition, with the strobe duty of that part's DQS offset moved away from
zero. Training takes 641 (ff) to 808 cycles of the word clock, against the
plan's 440. The logic bench passed all 18 of its cases on the model's
parameters of the four corners, and the reset test found no unknown output.
The run ended SIGNOFF OPEN with every planted fault caught (section 4.4), and
took 125.0 CPU-minutes, 11.6 of them in the flow, and 24.6 minutes on 8
cores, the lane 2.6 to 2.8 CPU seconds a bit (section 4.5). Every schematic
figure of the table is the same as in the run of commit 5c68ebe, and so are
the model's figures but the training time: ``train_seq`` re-timed for the
word clock at the slow corner (section 4.6) takes 49 more cycles from cold
and trains every code as before.

Since commit e70cfed the model times the read gate at ``gateb``, the node
that enables the gate's output, rather than at its arm node about 70 ps
earlier (section 4.3). The trained gate code moved from 25 to 24 at ff and
from 11 to 10 at ss_wire2x, and the training at tt, ss and ss_wire2x takes
756 cycles instead of 748. Against the run of commit efefd3e, the model's
eye-width error moved from 1.19 to 1.27 % at ff and from 5.62 to 5.61 % at
ss, because the path-level run now opens the gate earlier and its strobe
duty moved by up to 0.06 ps, the 1e-12 margin at ff from 0.555 to 0.554 UI
and the training time from 1.20 to 1.21 µs. The largest DQS delay step at
ss_wire2x moved from 2.32 to 2.34 ps with the shorter schedule of
``dqs_delay`` (section 5.3). Every other figure of the table is unchanged.

Newton stops at 0.1 nA and 10 µV (the ``[spice]`` options of the sign-off
configuration) rather than at 1 pA and 1 µV. Two runs of the model bench at
tt, with and without these options, showed a third of the iterations of the
path-level transient saved and no model figure moved by more than 0.02 mV or
0.12 ps. The eye of the lane at tt and the training trace of that corner are
below, from the tt lane of ``make wire2x`` at commit 7f1e56b
(``build/wire2x/tt/lane``), on the same circuits and codes.

.. image:: lane_eye_tt.png

.. image:: training_trace_tt.png

4.1 Wire loads doubled
----------------------

Nothing analog is drawn on ASAP7, so every wire load doubled (``wirek`` = 2)
stands in for layout. ``make wire2x`` (``scripts/wire2x.py``) runs the lane,
the model, ``dqs_delay`` and ``rx_offset`` at tt and ss with ``wirek`` 1 and
2, the second of each pair being the locked corner ss_wire2x and the corner
tt_wire2x of ``bench/wire2x.toml``. The table gives every row of the
specification that these benches judge, its figure at both wire loads, the
margin to its limit at both and the change. The lane and model ran at commit
7f1e56b and ``rx_offset`` at commit 2bc6eb2, on the same circuits. Each lane
simulated 128 bits, and each offset run 50 DQ and 50 DQS seeds. The twelve
runs took 5108 CPU seconds.

==================  ====  =========  =========  =========  =========  =========  =========
Row                 Pair  Limit      wirek 1    wirek 2    Margin 1   Margin 2   Change
==================  ====  =========  =========  =========  =========  =========  =========
prbs_tt             tt    ≤ 0        0          0          0          0          0
prbs_corners        tt    ≤ 0        0          0          0          0          0
bits_compared       tt    ≥ 127      128        128        1          1          0
eye_height          tt    ≥ 100      1374.9     1378.0     1274.9     1278.0     3.090
eye_width           tt    ≥ 0.55     0.8416     0.8382     0.2916     0.2882     -0.0034
eye_width_stretch   tt    ≥ 0.65     0.8416     0.8382     0.1916     0.1882     -0.0034
sample_point        tt    ≤ 0.08     0.0184     0.0190     0.0616     0.0610     0.0006
pd_exit             tt    ≤ 10       3.778      3.817      6.222      6.183      0.0390
energy              tt    ≤ 0.3      0.0442     0.0485     0.2558     0.2515     0.0043
model_eye_height    tt    ≤ 20       1.750      1.500      18.25      18.50      -0.2500
model_eye_width     tt    ≤ 20       2.130      1.780      17.87      18.22      -0.3500
rx_offset           tt    ≤ 25       6.625      6.608      18.38      18.39      -0.0170
rx_offset_samples   tt    ≥ 50       50         50         0          0          0
dqs_span            tt    ≥ 100      144.2      180.9      44.23      80.93      36.70
dqs_step            tt    ≤ 3        1.388      1.735      1.612      1.265      0.3470
dqs_monotonic       tt    ≤ 0        0          0          0          0          0
budget              tt    ≥ 0        141.5      139.5      141.5      139.5      -2.087
budget_sampler      tt    ≥ 0        665.5      611.6      665.5      611.6      -53.92
train_time          tt    ≤ 2        1.197      1.197      0.8032     0.8032     0
train_fail          tt    ≤ 0        0          0          0          0          0
margin_1e12         tt    ≥ 0.3      0.6173     0.6092     0.3173     0.3092     -0.0081
prbs_corners        ss    ≤ 0        0          0          0          0          0
bits_compared       ss    ≥ 127      128        128        1          1          0
eye_height          ss    ≥ 100      1304.5     1310.7     1204.5     1210.7     6.230
eye_width           ss    ≥ 0.55     0.7879     0.7656     0.2379     0.2156     -0.0223
eye_width_stretch   ss    ≥ 0.65     0.7879     0.7656     0.1379     0.1156     -0.0223
sample_point        ss    ≤ 0.08     0.0192     0.0276     0.0608     0.0524     0.0084
pd_exit             ss    ≤ 10       3.853      3.909      6.147      6.091      0.0560
model_eye_height    ss    ≤ 20       1.790      1.140      18.21      18.86      -0.6500
model_eye_width     ss    ≤ 20       5.620      8.310      14.38      11.69      2.690
rx_offset           ss    ≤ 25       7.281      7.297      17.72      17.70      0.0160
rx_offset_samples   ss    ≥ 50       50         50         0          0          0
dqs_span            ss    ≥ 100      195.5      248.8      95.49      148.8      53.31
dqs_step            ss    ≤ 3        1.829      2.324      1.171      0.6760     0.4950
dqs_monotonic       ss    ≤ 0        0          0          0          0          0
budget              ss    ≥ 0        144.9      141.7      144.9      141.7      -3.236
budget_sampler      ss    ≥ 0        524.8      353.8      524.8      353.8      -171.0
train_time          ss    ≤ 2        1.197      1.197      0.8032     0.8032     0
train_fail          ss    ≤ 0        0          0          0          0          0
margin_1e12         ss    ≥ 0.3      0.6118     0.5982     0.3118     0.2982     -0.0136
==================  ====  =========  =========  =========  =========  =========  =========

No row fails with the wire loads doubled. The largest losses of margin are
``budget_sampler`` at ss (−171 mV of 525 mV), ``dqs_step`` at ss (the
largest step grows from 1.83 to 2.32 ps, leaving 0.68 ps) and the eye width
at ss (−0.022 UI). The delay span grows, because the line's stages carry the
wire load. Four rows have a margin under a tenth of their limit at both
wire loads: ``bits_compared`` and ``rx_offset_samples`` at tt and ss, whose
figures are the counts that the benches run (failure note
``wire2x-count-rows``). The chart gives the margin at ``wirek`` 2 over the
margin at ``wirek`` 1 for every row with a margin.

.. image:: wire2x_margin.png

4.2 Worst parts
---------------

``bench/worst_part.py --corner CORNER --sign both`` (``make worst-part``)
runs the lane with mismatched receivers in bit 0 and in the strobe path. It
repeats the mismatch run of section 5.2 at its corner (DQ seeds 1 to 50, DQS
seeds 101 to 150) and pairs, in each sign, the DQ seed of the most positive
(or most negative) offset with the DQS seed of the most positive (or most
negative) offset. The seeds' shifts of ``rx_af`` and ``d2c`` are placed in
bit 0 and those of ``rx_af`` and ``d2c_dqs`` in the strobe path. The lane's
``bias`` is one shared cell and stays nominal, so each receiver is ramped
again as placed. The training sees the part through the pulse-width
distortion of bit 0 and the strobe duty of its parameter file, and the lane
then runs 128 bits of PRBS7 on the codes it found. The model's 1e-12 margin
is computed for the placed offsets with the jitter and noise of section 4.
The runs were made at commit 7f1e56b into ``build/worst_part/CORNER``.

=========================================  =======  =======  =======  =======  =======
Figure                                     ss +     ss −     ff +     ff −     Limit
=========================================  =======  =======  =======  =======  =======
DQ seed                                    20       50       22       50
DQS seed                                   112      127      112      135
DQ offset as placed (mV)                   7.29     −6.92    6.24     −6.42
DQS offset as placed (mV)                  9.08     −8.39    6.02     −6.33
trained strobe code                        52       54       78       80
trained deskew code of bit 0               3        2        2        1
trained gate code                          12       12       25       25
bits simulated                             128      128      128      128
PRBS7 errors                               0        0        0        0        0
eye height at the sampler inputs (mV)      1318     1303     1441     1446     ≥ 100
eye width at the sampler inputs (UI)       0.617    0.835    0.771    0.722    ≥ 0.55
sampling point from the eye centre (UI)    0.094    0.027    0.049    0.012    ≤ 0.08
the same, predicted by the model (UI)      0.062    0.031    0.016    0.026
model timing margin at 1e-12 (UI)          0.601    0.670    0.647    0.548
strobe duty at the spine root (ps)         11.96    −2.65    6.61     −2.49
the same, predicted by the model (ps)      5.48     0.51     1.14     −1.71
CPU of the lane (s)                        351      320      344      335
=========================================  =======  =======  =======  =======  =======

Every worst part read its 128 bits without error and kept its eye width,
but the positive part at ss misses the sampling-point row, 0.094 UI against
0.08 UI. Its strobe duty is 11.96 ps at the spine root, against 2.89 ps
that the model's path run gives the nominal part at ss, so the rising and falling samplers' eye centres lie
far apart and one strobe code cannot serve both. Most of that duty error
comes from the mismatch of ``d2c_dqs`` itself, not from its input offset,
and the model predicts less than half of it (failure notes
``lane-worst-part-sample-point`` and ``model-dqs-offset-duty``). Each bench
took about 1,100 CPU seconds: the mismatch run (123 s at ss, 160 s at ff),
the blocks (about 270 s) and two lanes.

4.3 Gate one fine tap off
-------------------------

``bench/gate_step.py --corner ss --steps=-1,1`` (``make gate-step``) runs
the lane at ss with the gate code one fine step either side of its trained
code, 12, at commit e70cfed into ``build/gate_step/ss``. All other codes and
the time of ``gate_en`` stay as trained, so only the gate's opening moves.
The opening is read where ``gateb`` falls and enables the gate's output,
against the first strobe rising edge at the gate's input, where the static
preamble starts 400 ps before that edge. The gate must open inside the
preamble and at least 100 ps before the edge. The ``gate_open`` flag follows
``gateb`` by about 9 ps and is given beside it.

==========================================  =======  =======  ==========
Figure                                      −1       +1       Limit
==========================================  =======  =======  ==========
gate code                                   11       13
model tap shift (ps)                        −65.1    +52.0
``gateb`` before edge 0 (ps)                229.9    110.8    100 to 400
``gate_open`` before edge 0 (ps)            221.1    102.0
the model, at the pads (ps)                 237.4    120.3
bits simulated                              128      128
PRBS7 errors                                0        0        0
eye height at the sampler inputs (mV)       1304     1304     ≥ 100
eye width at the sampler inputs (UI)        0.788    0.788    ≥ 0.55
sampling point from the eye centre (UI)     0.019    0.019    ≤ 0.08
CPU of the lane (s)                         402      375
==========================================  =======  =======  ==========

Both steps read every bit with the same eye, because the gate opens inside
the preamble either way, and the step up clears the 100 ps limit by 10.8 ps.
The model's gate sweep of section 5.4.1 puts the same codes within 10 ps of
the lane. The training at ss kept code 12 when the model's gate was moved to
``gateb``, so these lanes run on the codes and the ``gate_en`` time of the
lanes of commit 7f1e56b, and their figures are unchanged.

4.4 Planted faults
------------------

Each planted fault is a patch in ``tests/faults/`` whose first lines say that
it is a deliberate test bug. signoff applies it to a copy of the project,
rebuilds what it names and reruns the row of its ``[[fault]]`` entry, which
must then fail. The two circuit faults rerun ``front_budget``, a bench that
measures the channel, ``rx_af``, ``d2c`` and the receiver parts and computes
the model's budget at the ``rx_af`` output from them alone. Its figure is
the model bench's ``budget_margin_mv``, equal to it at both of its corners
(tt, ff). The layout fault is an OpenROAD script in ``tests/faults/`` that
edits the flow's database in the copy and rebuilds nothing. The table gives
the failing figure of each fault in the clean-clone run of commit 9498510.

==============================  =============  ================  ===============================
Fault                           Block          Row               Failing figure
==============================  =============  ================  ===============================
Gmf pair wired with its gates   ``rx_af``      ``front_budget``  −981.1 mV at tt, −36.5 mV at ff
swapped (positive feedback)
keepers drawn at the first      ``d2c``        ``front_budget``  −44.4 mV at ff
inverter's 3 fins
codes moved before the gate     ``train_seq``  ``logic_bench``   17 failed checks
reads closed
gates of the worst setup path   logic layout   ``flow_setup``    −373.8 ps, from +58.9 ps
downsized by an ECO
==============================  =============  ================  ===============================

Before commit 33fa1b4 both circuit faults reran the model bench at all four
corners, about 56 CPU-minutes in the run of commit 5c68ebe, against about 5
for the two faults on ``front_budget`` at two corners. The four faults took
86 s of the run's wall time in the run of commit 9498510.

4.5 Run cost
------------

The table gives the CPU seconds that each bench printed at each corner in
the clean-clone run of commit 9498510 on 8 cores, with the flow's own stages
as ``flow/flow.sh`` timed them (4 threads). ``front_budget`` runs at tt and
ff only.

==============================  ======  ======  ======  =========  =======
Bench                           tt      ss      ff      ss_wire2x  Sum
==============================  ======  ======  ======  =========  =======
``model``, block runs           268     279     283     272        1102
``lane``, block runs            288     292     287     290        1157
``lane``, 128-bit lane          351     347     357     328        1383
``dqs_delay``                   451     428     466     418        1763
``rx_offset``                   154     134     175     128        591
``front_budget``                61              68                 129
flow, synthesis to global route                                    693
==============================  ======  ======  ======  =========  =======

These come to 114 of the run's 125.0 CPU-minutes. The rest is the four
faults (two ``front_budget`` runs at two corners, a rebuild and run of the
logic bench, and the layout ECO with a flow bench run), the flow bench, the
tests, the netlists, the logic bench's build and the benches' own Python.
The flow's stages took 112 s (synthesis), 50 s (floorplan), 161 s
(placement), 155 s (clock tree and its repair) and 215 s (global routing and
its repair). The CPU of this machine changes with the hour: the run of
commit d55247b, an hour earlier and with the same figures, took 160.6
CPU-minutes (``dqs_delay`` 600 to 661 s a corner, the lane 433 to 486 s),
over the 150 that a run on 2 cores can afford, and a run of commit c9d134a,
made while the whole flow ran beside it, took 165.3.

Three changes cut the work of a run in this release. The circuit faults
rerun ``front_budget`` at two corners instead of the model bench at four.
The deskew deck of the model finds its operating point by source stepping,
which gave the same delays within 1e-4 ps in 21.4 CPU-s at ss, against
65.5 s with gmin stepping, when the two runs of the deck were made side by
side. ``dqs_delay`` holds a fine code for 1.5
strobe cycles instead of 2, a fifth less simulated time (section 5.3).

4.6 Logic layout
----------------

``jardq_ctrl`` is taken through the stock ASAP7 flow of OpenROAD-flow-scripts
by ``flow/flow.sh`` with the settings of ``flow/config.mk`` and the
constraints of ``flow/constraint.sdc``, on the kit's LVT cells. Synthesis maps
to the slow corner's Liberty, and placement, the clock tree and global
routing repair setup and hold at the slow and fast corners together. The
table gives the settings that a review of the flow needs.

==================================  ============================================
Setting                             Value
==================================  ============================================
word clock, ``clk_div4``            1600 ps, 800 ps, 20 ps uncertainty
derate                              0.95 early, 1.05 late
``q`` input delay                   205 ps to 340 ps after ``clk_div4`` falls
Gray write pointer                  ``set_max_delay 800``, clock latency ignored
utilisation, placement density      45 %, 0.65, one site of padding
global routing capacity held back   M2 60 %, M3 35 %, M4 to M7 25 %
hold margin                         25 ps
==================================  ============================================

The ``q`` window covers the earliest and latest edges of both demuxes that
the model bench measured at the four corners on the circuits of commit
65aa2ad (209.7 to 334.2 ps, run folders ``build/qwindow``), and the model
bench fails at any corner where they leave it. The detailed router's first pass costs 42 to 64 CPU-minutes
on this logic, so CI ends the flow at global routing and the flow bench
times that database on the global route's wire estimate (failure note
flow-detailed-route-cost). ``make flow`` runs the whole flow for a designer.

The table gives the flow bench's figures in the clean-clone runs of commits
d55247b and 9498510 (the same in both), on the database ended at global
routing, with each corner loaded alone.

========================================  =========  =========
Figure                                    slow       fast
========================================  =========  =========
worst setup slack (ps)                    +58.9      +463.1
worst hold slack (ps)                     +60.2      +25.0
Gray pointer slack under its bound (ps)   +685.8     +742.5
unconstrained endpoints                   0          0
========================================  =========  =========

The database holds 27,095 cells with no placement violation. At commit
63d1436 the same flow left −24.8 ps of setup slack at the slow corner on
``prbs7``'s error count, from the checker's history through the popcount
and the saturating add. That count is now registered before the add.

The whole flow of commit a395b3e (``make flow``, 4 threads, run folder
``build/flow``) routed the logic with no design-rule marker after five
passes of the detailed router, and the flow bench timed it on wires
extracted from that route. The table gives its figures. That run shared the
machine with a clean-clone run of the project, so its CPU is high by about a
third, as the benches of the clean-clone run were.

========================================  ===============
Figure                                    Whole flow
========================================  ===============
instances, with fillers and taps          72,649
placement and design-rule violations      0
unrouted nets                             0
worst setup slack, slow corner            +140.5 ps
worst hold slack, fast corner             +22.5 ps
Gray pointer slack, slow corner           +690.0 ps
unconstrained endpoints                   0
CPU, detailed router                      7,472 s
CPU, whole flow                           8,386 s
========================================  ===============

The flow bench (``bench/flow.py``) fails its rows with the flow's own error
when the flow did not finish, and when any input that the flow stamped (the
RTL, the settings, the constraints and every script under ``flow/``) has
changed since. Each check of the review's findings 29 to 32 was planted in a
copy of the project and failed as the table shows. The copies of entries 29,
30 and 32 hold the flow database of commit 63d1436 ended at global routing.

=====  ==========================================  ==============================================
No.    Planted case                                Result
=====  ==========================================  ==============================================
29     utilisation 45 to 50 % in ``config.mk``,    the flow bench fails: the database is older
       the flow not run again                      than ``flow/config.mk``
30     ``set_clock_groups -asynchronous`` added,   the flow bench fails: 0 of 3 first-stage
       the stamp rewritten by hand                 pointer bits have one timed end at slow
31     ``q`` ``-max`` of 300 ps, model bench at    the model bench fails: the latest ``q`` edge,
       tt                                          320.76 ps, lies above the ``-max``
32     a typo in ``rtl/pd_ctrl.sv``, then          the flow bench fails: synth failed with
       ``make flow FLOW_LAST=grt``                 status 2, design elaboration failed
=====  ==========================================  ==============================================

5. Blocks
=========

The figures below come from the block benches, each run outside CI with its
script (named in each section) at each corner, on the netlists of this
release unless a note says otherwise. They are the plan's estimates made
measured, not rows of the specification.

5.1 Receiver
------------

The receiver figures are from ``bench/front_tb.py``: one DQ receiver driven
from 0.5 V behind 40 Ω with 25 ps edges into the termination, ``d2c`` loaded
by a deskew input, and the bias also feeding sixteen quiet receivers. They
were run at commit 7f1e56b into ``build/front_final/CORNER``, on the loads
of 1.6 k and 6.5 k that give ``rx_af`` 12 dB at ss with fast passives.

=====================================  =======  =======  =======  =========
Figure                                 tt       ss       ff       ss_wire2x
=====================================  =======  =======  =======  =========
``rx_af`` gain (dB)                    16.50    14.11    18.35    14.11
``rx_af`` bandwidth (GHz)              10.2     8.5      12.6     8.0
``rx_af`` delay (ps)                   19.4     21.1     16.9     22.2
``rx_af`` power (µW)                   235      221      288      222
``rx_af`` input noise (µV rms)         558      745      501      721
``d2c`` delay (ps)                     29.8     37.4     24.6     43.8
``d2c`` power (µW)                     43.4     35.0     55.9     36.2
bias power, on (µW)                    57.5     57.4     68.7     57.4
bias power, power-down (µW)            14.8     15.0     17.6     15.0
=====================================  =======  =======  =======  =========

The input noise exceeds the plan's 0.5 mV at every corner but ff, and the
``d2c`` delay exceeds its 10 ps. Both enter the link budget of the model.

5.2 Offset
----------

``bench/rx_offset.py`` (the sign-off bench ``rx_offset``) draws a threshold
shift of 15 mV over the square root of the fin count for every transistor of
``bias``, ``rx_af`` and ``d2c`` (``d2c_dqs`` for the strobe receiver), for
50 fixed seeds (1 to 50 for DQ, 101 to 150 for DQS). The input is ramped up
and down in one transient, 5 ns each way, and the offset is the midpoint of the two trip
points of the ``d2c`` output, because the cross-coupled pair of ``d2c`` gives
it a small hysteresis. The table is from the clean-clone sign-off run of
section 4.

=====================================  =======  =======  =======  =========
Figure                                 tt       ss       ff       ss_wire2x
=====================================  =======  =======  =======  =========
DQ receiver worst (mV)                 6.63     7.28     6.50     7.30
DQS receiver worst (mV)                6.60     9.32     6.48     9.32
=====================================  =======  =======  =======  =========

5.3 Strobe delay line and clock buffer
--------------------------------------

``dly_coarse`` is four binary stages of 1, 2, 4 and 8 inverter pairs, each
followed by a 2:1 clocked-inverter mux whose selects are driven locally in
both senses. ``dly_fine`` loads the same inverters with switched gate
capacitance. ``bench/dqs_delay.py`` (the sign-off bench ``dqs_delay``) runs
all 128 codes in one transient on a running strobe, at a 1 ps step. A fine
code is timed on both edges half a strobe cycle after it changes and a coarse
code three cycles after, longer than the whole line, and every code is held
one cycle past its timed instant. The clk edges of a code are those that
follow its timed line edges. The line is
driven by ``dqs_gate`` at gate code 0, held open for the whole sweep
(``gate_en`` and ``pd_n`` high, ``gate_clr`` released at power-up), and is
loaded by ``clkbuf`` on the spine. The gate's complementary inputs come from a
copy of the 2-fin output inverters of ``d2c_dqs``, driven by ideal sources
with 20 ps edges through 100 Ω. The strobe idles low for two cycles, as in a
preamble, while the gate opens. Delays are taken from the line input (the gate
output) to the line output at vdd/2. T is the coarse tap and F the fine step.

The table gives one run at each corner (``--work build/dqs_delay_gate/CORNER``)
on the netlists of commit af0a090, except that ss, ff and ss_wire2x ran on
the gate before its NOR stage, whose output stage is the same. At tt the run
was repeated on the NOR gate with identical figures. The CPU times were
measured on a shared machine under a load of 6 to 10 and vary with that
load.

=====================================  =======  =======  =======  =========
Figure                                 tt       ss       ff       ss_wire2x
=====================================  =======  =======  =======  =========
span (ps)                              144.2    195.5    114.0    248.8
largest step (ps)                      1.39     1.83     1.14     2.32
reversals                              0        0        0        0
carry step, least to largest (ps)      0.54 to  0.93 to  0.23 to  1.80 to
                                       1.14     1.61     0.56     2.23
coarse tap T (ps)                      9.06     12.30    7.15     15.68
fine step F (ps)                       1.19     1.58     0.97     1.95
T − 7F (ps)                            0.75     1.21     0.36     2.00
line insertion at code 0 (ps)          94.3     128.6    74.1     155.4
gate delay, mean (ps)                  8.37     10.93    6.93     12.79
gate delay spread (ps)                 0.53     0.64     0.35     0.63
largest step from the strobe (ps)      1.90     2.46     1.48     2.92
far-slice phase, worst (ps)            +3.6     +7.8     +2.0     +9.4
CPU of the bench (s)                   536      581      506      484
=====================================  =======  =======  =======  =========

Against the 4-fin inverter that stood in for the gate before, run on the same
netlists, the span moves by at most 0.22 ps and the largest step by at most
0.11 ps at any corner, and the largest carry step at ss_wire2x falls from 2.43
to 2.23 ps. The gate's output stage (two 6-fin PMOS in series over a 3-fin
NMOS) rises more slowly than it falls. That adds 0.6 to 2.0 ps of line
insertion and moves the far-slice clkb phase from −0.8, +3.3, −1.6 and +3.3 ps
to the values in the table.

The gate's own delay, from the strobe crossing at its input to the line
input, alternates by the spread given from one timed edge to the next. It
follows the state of the gate's edge counters, which keep toggling while the
gate is open. Averaged over two adjacent codes it stays within 0.08 ps over
the whole sweep, so it does not depend on the code. The largest step timed on
single edges from the strobe includes that pattern and is under the 3 ps
limit at every corner.

Up to commit e17816e a fine code waited a whole strobe cycle before it was
timed and every clk edge was taken after the timed instant. Half a cycle is
enough, because a fine change acts only on the last stage of the line, so the
transient now runs 47.2 ns instead of 58.4 ns and writes 50,745 time points
instead of 62,617, a fifth less work at the same step. The bench checks this
for every code: the line edge that each timed output edge comes from must
enter ``dly_fine`` after the code pins have settled, or the bench fails. It
prints the least such margin (``settle_margin_ps``) and the largest delay of
the fine stage, 37.8 and 50.1 ps at ss_wire2x and 58.0 and 26.1 ps at ff
(``--work /tmp/dqsd/guard_CORNER``, with every delay as in the run without
the check). Both schedules were
run side by side at ss_wire2x, where ``dqs_step`` has the least margin, and at
tt (``--work /tmp/dqsd``, this machine, 1 ps). The table gives the rows'
figures and the largest change of any one code.

=========================================  ==============  ==============
Figure, old schedule against new           ss_wire2x       tt
=========================================  ==============  ==============
span (ps)                                  248.80, 248.80  144.23, 144.22
largest step (ps)                          2.324, 2.336    1.388, 1.393
reversals                                  0, 0            0, 0
delay of one code, largest change (ps)     0.072           0.026
step of one code, largest change (ps)      0.115           0.047
far-slice phase, worst (ps)                +9.40, +9.90    +3.63, +3.47
=========================================  ==============  ==============

The rows move by at most 0.012 ps, against a margin of 0.68 ps on the
largest step at ss_wire2x. Single codes move by up to 0.07 ps and their
steps by up to 0.12 ps in both directions, because the line's delay carries
the gate's counter pattern, which now falls on other edges. The CPU seconds
of the runs (1222 s old, 1198 s new at ss_wire2x) do not show the saving,
because the speed of this shared machine changed between them by about a
fifth (19.5 ms against 23.6 ms of CPU a time point).

``clkbuf`` charges 2 × 128 fF of spine at 5 GHz and draws 0.93 mW at tt
(``bench/clkbuf_tb.py``), over the plan's 0.40 mW.

The strobe's duty error was found along its path with
``bench/line/strobe_duty.py`` (pads through 40 Ω with 25 ps edges, no
channel). It came mostly from the output inverters of ``d2c``, whose outputs
stayed high 3.6 ps (tt) to 9.3 ps (ss_wire2x) longer than half a period.
Their balance and a cross-coupled pair on the outputs bring that to within
0.9 ps at every corner (``bench/line/d2c_duty.py``), at a cost of 4 ps of
delay and 4 µA at tt, and the same stage is used in ``d2c_dqs``. The rest of
the error comes from ``clkbuf`` (2 to 3 ps at ss and ss_wire2x), the gate's
output stage (about 2 ps at ss) and the coarse line (under 1 ps over the
codes). The whole path was not rerun with both ``d2c`` cells balanced; a
run with the balanced stage copied into ``d2c_dqs`` gave a far-slice phase
error of +1.4 to +2.3 ps at tt and +4.2 to +6.6 ps at ss_wire2x over nine
codes.

5.4 Read gate
-------------

``dqs_gate`` delays ``gate_en`` through two RC ramps of opposite sense, each
with six binary switched capacitors, so that the 6-bit code is one linear
delay of four fine steps under each coarse tap. The stage after the first
ramp is a NOR with ``gate_en``, so a rising ``gate_en`` starts the second
ramp at once and the first ramp times only the fall. The figures were made
on the netlists of commit 7831e4c by ``bench/dqs_gate_tb.py --corner CORNER``
with every part run, at tt, ss, ff and ss_wire2x, 45 checks at each corner,
all passed. The loads of ``rx_af`` changed after these runs (commit 2bc6eb2),
which moves the receiver rows of the second table, and the bench was not
rerun on them. The tap rows changed with the NOR stage. Every other figure
stayed within 0.5 ps of the run before it, whose values are given. Where a figure is measured more than once (both clears, or
the bursts at strobe code 0 and 127), the worse value is given.

========================================  =======  =======  =======  =========
Figure                                    tt       ss       ff       ss_wire2x
========================================  =======  =======  =======  =========
gate tap at code 0 (ps)                   100      126      82       143
largest fine step (ps)                    41.9     60.0     29.8     62.5
tap span, codes 0 to 63 (ps)              2575     3686     1813     3726
``gate_clr`` to gate shut (ps)            41       52       34       62
gate open before edge 0 (ps)              223      219      221      213
rising edges passed, 32-bit read          19       19       19       19
close before rising edge 19 (ps)          72       62       78       53
``rstn`` fall after close (ps)            667      869      492      903
shortest div2 pulse (ps)                  194      189      195      182
receiver noise at the pads (µV rms)       674      1273     588      1233
div2 edges on idle pads, 0/+9/−9 mV       0/0/0    0/0/0    0/0/0    0/0/0
========================================  =======  =======  =======  =========

A latch that powers up open is shut by ``gate_clr`` at every corner. A gate
three strobe cycles late passes edge 3 first, hangs open after the strobe
stops, is shut by ``gate_clr``, and the next on-time burst passes edge 0
first with 19 clk, 10 div2 and 5 div4 edges, at strobe code 0 and 127. The
idle runs drive seeded noise of the rms given above on idle pads for about 24 ns
with the receiver at no offset and at ±9 mV.

The receiver part of the same runs, with the final ``d2c_dqs`` (6-fin
hysteresis), measured:

========================================  =======  =======  =======  =========
Figure                                    tt       ss       ff       ss_wire2x
========================================  =======  =======  =======  =========
thresholds at the pads (mV)               ±21.2    ±45.2    ±16.5    ±45.8
nearer threshold, 9 mV offset (mV)        12.2     36.2     7.5      36.8
delay cost against ``d2c``, rise (ps)     11.1     12.7     9.2      13.7
duty cost (ps)                            0.7      0.1      0.8      0.05
========================================  =======  =======  =======  =========

5.4.1 Gate window
~~~~~~~~~~~~~~~~~

The gate must open inside the 400 ps static preamble and at least 100 ps
before the first strobe edge, a window of 300 ps at the pads.
``bench/gate_window.py --corner CORNER`` (``make gate-window``) measures the
model's gate line with the opening runs of the link model, which time the
gate's enable ``gateb``, takes the gate code and the ``gate_en`` lead from
one cold training of the logic on ``tb/params/CORNER.txt``, and judges the
opening of every code against the window. The codes around the window are
also timed in runs of their own. The table gives the sweep at each corner,
with openings counted from the start of the preamble, from runs at commit
e70cfed on the parameter files of that commit.

==============================================  ========  ========  ========  =========
Figure                                          tt        ss        ff        ss_wire2x
==============================================  ========  ========  ========  =========
passing codes                                   13 to 19  9 to 13   19 to 28  8 to 12
passing fine taps around the trained code       7         5         10        5
fewest passing codes at any ``gate_en`` phase   7         5         10        5
trained gate code                               17        12        24        10
``gate_en`` lead over the preamble (ps)         600.0     600.0     600.0     600.0
trained opening (ps)                            184.4     227.8     163.7     139.4
margin to 100 ps before the first edge (ps)     115.6     72.2      136.3     160.6
largest step of the line (ps)                   42.4      65.1      29.9      62.7
line against the codes' own runs, worst (ps)    11.3      13.0      9.2       20.4
passing fine taps, codes' own runs              7         5         10        5
ngspice CPU of the bench (s)                    43.6      35.2      62.8      39.5
==============================================  ========  ========  ========  =========

At least five fine taps pass around the trained code at every corner, and
the codes one fine tap off each way pass as well. The sequencer aims the
opening 150 ps into the preamble but counts whole codes, so at ss, where the
first late code lies one code past the first edge and a strobe period is
3.42 codes, it opens 227.8 ps in. The model's line takes the coarse taps
between 0 and 15 on a straight line, which puts it up to 20.4 ps from the
codes' own runs at ss_wire2x. No verdict changes. Before commit e70cfed the
model timed the gate at its arm node, about 70 ps ahead of ``gateb`` at ss,
and every opening of this table was that much early (failure note
``gate-step-reference``).

5.4.2 Recovery between reads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweeps of ``train_seq`` issue a one-word read every five word cycles, so
``gate_en`` can be low for as little as four word cycles (6.4 ns) between
reads. The recovery part of ``bench/dqs_gate_tb.py`` runs two such reads
through the strobe path at strobe code 127, the first from the idle gate and
the second after 6.4 ns of low ``gate_en``, at gate codes 0, 32 and 63. The
table gives the second opening less the first, each measured from its rising
``gate_en``, from the runs of section 5.4.

==============================================  =======  =======  =======  =========
Figure                                          tt       ss       ff       ss_wire2x
==============================================  =======  =======  =======  =========
opening shift at gate code 0 (ps)               +0.08    +0.06    +0.05    +0.16
opening shift at gate code 32 (ps)              +0.09    −0.06    +0.05    +0.02
opening shift at gate code 63 (ps)              +0.03    −0.06    +0.04    −0.10
open before edge 0 at code 63, 2nd read (ps)    220      213      219      207
first edge passed, both reads, every code       0        0        0        0
edges passed, both reads, every code            11       11       11       11
==============================================  =======  =======  =======  =========

Before the NOR stage the second read at code 63 opened 14.7 ps (tt), 23.9 ps
(ss), 16.2 ps (ff) and 29.9 ps (ss_wire2x) early, because the first ramp and
its switched capacitors were still charging when the next read began
(failure note ``dqs_gate-ramp-recovery``).

5.5 Deskew
----------

``deskew`` carries two complementary chains of four 2-fin stages with
keepers, whose switched NMOS loads of 7, 14, 28 and 56 fins give the 4-bit
code, followed by nine loaded 1-fin stages that match the strobe path's
excess delay. The figures are from ``bench/deskew_tb.py`` (all 16 codes,
five periods) at each corner. The range needed is 20 ps of trace skew, the
spine skew, 3 ps of spread and one step.

=====================================  =======  =======  =======  =========
Figure                                 tt       ss       ff       ss_wire2x
=====================================  =======  =======  =======  =========
code 0 (ps)                            180.2    242.6    142.1    280.4
fixed section (ps)                     116.6    156.8    92.5     186.0
step, least to largest (ps)            2.45 to  2.54 to  2.39 to  2.51 to
                                       2.68     2.95     2.75     2.94
range over 15 steps (ps)               38.59    42.43    38.04    42.08
range needed (ps)                      34.61    35.47    34.26    39.64
reversals                              0        0        0        0
=====================================  =======  =======  =======  =========

5.6 Demultiplexer
-----------------

``demux4`` is a shift register of seven latches with a phase register on div2
and div4 and output latches that load in cycle 4g+3 and hold ``q`` through
the div4 falling edge. ``bench/demux4_tb.py`` runs two real samplers and the
real ``clkdiv`` at the far slice of an eight-slice branch with replica loads.

=========================================  =======  =========
Figure                                     tt       ss_wire2x
=========================================  =======  =========
errors in 128 bits                         0        0
d setup / hold, rising demux (ps)          76.7 /   34.3 /
                                           120.8    140.1
divider setup / hold, falling demux (ps)   151.8 /  103.0 /
                                           23.0     43.5
``q`` setup / hold to div4 falling (ps)    471.6 /  458.1 /
                                           225.6    230.4
power per demux (µW)                       15.6     19.1
=========================================  =======  =========

The div2 and div4b pins load 0.06 and 0.02 fF more than the previous cell at
tt. The cell was not run at ff or ss in its final form.

5.7 Device count
----------------

The lane's cost is device evaluation, so the clocked cells were rebuilt with
fewer instances of the same function.

===============  ========  ========
Cell             before    now
===============  ========  ========
``deskew``       224       108
``demux4``       206       134
``dly_coarse``   226       108
``dqs_gate``     230       119
===============  ========  ========

5.8 Mismatch of the strobe path and samplers
--------------------------------------------

``bench/line/line_mismatch.py`` gives every transistor of ``dly_coarse``,
``dly_fine`` and ``clkbuf`` (seeds from 301) and of ``sampler`` (seeds from
201) a threshold shift from a Gaussian of 15 mV over the square root of its
fin count, and measures each part beside the nominal part at the same corner.

The line is timed from rest, input to output and the mean of both edges, at
every coarse tap and every fine code of tap 0, one deck a code at a 1 ps
step. Code 8k+f is taken as tap k plus fine step f of tap 0. On the nominal
part, which is also run at every code 8k+7, the carries formed this way
agree with the measured ones within 0.015 ps. Timed from rest, the nominal
largest carry is 0.09 ps (ff) to 0.29 ps (ss_wire2x) larger than in the
``dqs_delay`` table of section 5.3. ``clkbuf`` is driven by ``dly_fine`` at code 0 and loads the
whole spine. Its own error is clkb's rise less clk's rise less its input's
high time, and the total error takes half a period in place of the high
time. The sampler offset comes from ``blocks.sampler_offsets`` on a 3 mV
grid. The aperture shift is the move of the decision flip against the
nominal part, found by a 0.25 ps sweep of the data edge on both data
directions.

The table gives the worst part of each run. The budgets are the rows
``dqs_step`` and ``dqs_monotonic`` of the specification, the ``clkbuf``
share of the strobe duty error in the timing budget of the plan (1 ps) and
its block limit (2 ps), and the plan's 5 ps for the sampler aperture, half a
strobe step (1.65 ps) and half a deskew step (1.3 ps), which leaves
2.05 ps for the aperture. The amplitude budget of the plan has no line of
its own for the sampler offset, because the samplers see a rail-to-rail
eye, so the offset enters only the row ``budget_sampler``.

=======================================  =======  =======  =======  =========  ==========  ==========
Figure                                   tt       ss       ff       ss_wire2x  Budget      Parts
=======================================  =======  =======  =======  =========  ==========  ==========
largest carry step, nominal (ps)         1.28     1.85     0.67     2.72       ≤ 3         nominal
largest carry step (ps)                  2.44     3.66     1.50     5.21       ≤ 3         4 (301–304)
least carry step (ps)                    −1.10    −1.42    −0.91    −1.07      ≥ 0         4 (301–304)
largest step of all codes (ps)           2.44     3.66     1.50     5.21       ≤ 3         4 (301–304)
reversals, worst part (codes)            4        4        4        4          0           4 (301–304)
``clkbuf`` own duty error, nominal (ps)  0.41     2.62     −0.54    2.81       ≤ 1, ≤ 2    nominal
``clkbuf`` own duty error (ps)           0.89     3.37     −0.86    3.64       ≤ 1, ≤ 2    16 (301–316)
``clkbuf`` total duty error (ps)         −0.74    3.47     −1.64    3.71       ≤ 1, ≤ 2    16 (301–316)
sampler offset (mV)                      22.5     22.5     22.5     22.5       none        24 (201–224)
sampler aperture, nominal (ps)           7.63     10.04    6.13     11.64      ..          nominal
sampler aperture shift (ps)              −0.28    0.38     −0.28    −0.27      ≤ 2.05      6 (201–206)
CPU of the bench (s)                     505      551      495      586        ..          ..
=======================================  =======  =======  =======  =========  ==========  ==========

The figures are from ``bench/line/line_mismatch.py --corner CORNER`` with
its default counts, run once at each of the four corners into
``build/line_mismatch/CORNER``, on the line, ``clkbuf`` and sampler cells of
commit af0a090. The strobe line misses ``dqs_monotonic`` at
every corner and ``dqs_step`` at ss and ss_wire2x. Seed 301 steps back at
the carry 15 to 16 and at the three carries of the same pattern, and seed
304 makes the largest carry at 63 to 64. The cause is the binary coarse
line of 2-fin devices (failure note ``dly-coarse-carry-mismatch``).
``clkbuf`` misses both its limits at ss and ss_wire2x, where the nominal
part is already at 2.6 and 2.8 ps, and at ff its total error of −1.64 ps
misses the 1 ps of the timing budget. The sampler stays well within
its share of the timing budget. The worst offset, 22.5 mV, is the same
part (seed 212) at every corner.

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

7. Crossed corners
==================

Each block's shortest bench was also run at four crossed corners inside the
specification's ranges (``make crossed``). No row of the specification was
missed there. The figures and the cases that missed a plan figure are in the
document Crossed corners, sections 3 and 4.

8. Open items
=============

Every row of the specification that is not met and every part not built yet
is listed in ``signoff/pending``, which CI prints.
