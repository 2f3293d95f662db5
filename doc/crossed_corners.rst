.. ============================================================================
.. crossed_corners.rst : block figures at the crossed corners
.. ============================================================================

===============
Crossed corners
===============

1. Corners
==========

The locked corners move every parameter in one direction. ss takes slow
devices at the low supply and 105 °C with resistors and capacitors 15% high,
ff the reverse, and ss_wire2x doubles the wire load of ss. A block can be at
its worst where the parameters part company, so each block bench was also run
at four crossed corners inside the specification's ranges (0.665 to 0.735 V,
0 to 105 °C, ASAP7 tt, ss and ff models, rscale and cscale 0.85 to 1.15,
wirek 1), and the strobe delay line at a fifth, ff_hot_high. They are defined
with their reasons in ``bench/crossed.toml``.
``jardq.spice.corner()`` looks a name up in the limits file first and then in
that file, and a name found in both is an error. The crossed corners are not
sign-off corners, and CI judges no row at them.

The crossed corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 10 48

   * - Corner
     - Models
     - vdd (V)
     - Temp (°C)
     - rscale, cscale
     - Reason
   * - ss_cold
     - ss
     - 0.665
     - 0
     - 1.15
     - slow devices at their highest threshold, where the bias and receiver
       headroom is least
   * - ff_hot_low
     - ff
     - 0.665
     - 105
     - 0.85
     - fast devices hot at the low supply, where leakage against the keepers
       and latches is worst
   * - ss_fast_passives
     - ss
     - 0.665
     - 105
     - 0.85
     - slow gates with small R and C, the least ``rx_af`` gain and the most
       gate-dominated delays
   * - ff_slow_passives
     - ff
     - 0.735
     - 0
     - 1.15
     - fast gates with large R and C, where RC loads outweigh the gates that
       should track them
   * - ff_hot_high
     - ff
     - 0.735
     - 105
     - 0.85
     - fast devices hot at the high supply, where the switched fine loads of
       the strobe line gain most on its coarse taps

2. Runs
=======

2.1 Commands
------------

``make crossed`` runs ``scripts/crossed.py``. For each group of runs in
``bench/crossed.toml`` the runner first calls ``make netlist`` and records the
commit and a digest of every netlist, then starts each bench of the group once
at each of its crossed corners as ``BENCH --corner NAME --work
build/crossed/NAME/RUN [arguments]``. It never holds more than two ngspice
processes. It prints each bench's figures as the bench ends, then a summary
of exit codes, CPU seconds and misses against the limits of the file, and
``make crossed-summary`` prints that summary again from the stored results.
A bench that stops, or a figure that a limit needs and the bench did not
print, counts as a miss. The limits of the runs are the specification's rows
where one applies, the plan's block targets, and the checks that a bench
prints itself.

The runs and their arguments are listed below.

==================  ==============================================  ==================================
Run                 Bench and arguments                             Corners
==================  ==============================================  ==================================
``deskew``          ``bench/deskew_tb.py``                          all four
``demux4``          ``bench/demux4_tb.py``                          all four
``sampler``         ``bench/clocking_tb.py sampler``                all four
``front``           ``bench/front_tb.py``                           all four
``rx_offset``       ``bench/rx_offset.py --seeds 10``               ss_fast_passives, ff_slow_passives
``dqs_delay``       ``bench/dqs_delay.py``                          ff_hot_low, ss_fast_passives,
                                                                    ff_slow_passives, ff_hot_high
``dqs_gate_tap``    ``bench/dqs_gate_tb.py tap``                    all four
``dqs_gate_clear``  ``bench/dqs_gate_tb.py clear``                  all four
``strobe_duty``     ``bench/line/strobe_duty.py --codes 0,64,127``  all four
==================  ==============================================  ==================================

The set was cut to save CPU. ``rx_offset`` ran 10 seeds of each receiver
(the sign-off run uses 50) and only at the two corners that cross the
passives, where the ``rx_af`` gain moves most. ``dqs_delay`` ran at the same
two corners, which repeat ss and ff because the line holds no resistor or
capacitor, and at ff_hot_low and ff_hot_high, where the carry step is least.
It did not run at ss_cold. "All four" in the table means the first four
corners.
``strobe_duty`` timed three codes instead of nine. Of the read-gate bench
only the tap and clear parts ran. The idle part, which costs three runs of
about two CPU minutes at each corner, did not run, nor did the noise,
receiver and close parts.

The figures of section 3 were made by the same runner in parts, so that the
strobe cells were netlisted only after their last changes:

.. code-block:: text

   scripts/crossed.py --group settled
   scripts/crossed.py --run deskew --slots 1
   scripts/crossed.py --group strobe --run dqs_delay --run strobe_duty
   scripts/crossed.py --run dqs_gate_clear
   scripts/crossed.py --run dqs_gate_tap

The deskew ran again because its fixed section changed after the first
group. The strobe runs were made after ``dly_fine`` gained its restoring
stages.

The deskew at ss_cold ran after its bench moved to a ``uic`` start, as
``bench/deskew_tb.py --corner ss_cold --work build/crossed_f/deskew_after_ss_cold``
on the netlists of commit 9a1dc77. The same bench ran at tt, ss, ff and
ss_wire2x before and after the change, and gave the same figures.

2.2 Netlists
------------

Each run records the commit and the digest of every netlist at its start, and
none of them changed under a run that uses it. The table gives the tree that
each group ran on. Between them ``d2c_dqs`` (output stage balanced),
``deskew`` (fixed section shortened) and ``dly_fine`` (restoring stages)
changed.

==============================  =======  ===============  ============================
Runs                            Commit   Netlisted (UTC)  Tree against the commit
==============================  =======  ===============  ============================
``demux4``, ``sampler``,        566a964  05:56            a comment edit in ``demux4``
``front``, ``rx_offset``,
first ``deskew``
second ``deskew``               4ec5241  07:22            clean
``dqs_delay``, ``dqs_gate``,    95b11db  18:32 to 19:23   clean; the clear and tap runs
``strobe_duty``                                           started at 83467df, which
                                                          changed documents alone
==============================  =======  ===============  ============================

The DQS offsets of section 3.5 therefore come from ``d2c_dqs`` before its
output stage was balanced, while the gate and duty runs use the balanced cell.

2.3 Locked-corner figures
-------------------------

The locked-corner columns of section 3 come from the jardq read path
datasheet, section 5, where it gives the figure for the same cell, and those
of the strobe line from the same bench on the netlists of commit 95b11db. The
sampler and front-end columns were run here with the same commands at the
locked corners on the netlists of the first group, because the datasheet
holds no sampler figure and its front-end figures predate the balanced
``d2c``. The strobe duty has no locked column on these netlists.

2.4 CPU
-------

The runs behind section 3 took 5807 CPU seconds (about 97 minutes) in all,
as the table gives. Beside them the first deskew runs took 510 s, the
locked-corner sampler and front-end runs 585 s, three short diagnostic runs
of the deskew deck at ss_cold about 120 s, and the strobe runs made before
``dly_fine`` changed 3312 s, so about 10300 CPU seconds (about 172 minutes)
were spent. ``demux4`` alone costs about 8 CPU minutes a corner. The strobe
runs were made on a faster hour of the machine than the others.

==================  ====  =======
Run                 Runs  CPU (s)
==================  ====  =======
``deskew``          4     992
``demux4``          4     2019
``sampler``         4     591
``front``           4     128
``rx_offset``       2     130
``dqs_delay``       4     1049
``dqs_gate_tap``    4     339
``dqs_gate_clear``  4     273
``strobe_duty``     4     286
total               34    5807
==================  ====  =======

3. Results
==========

3.1 Deskew
----------

``bench/deskew_tb.py`` times all 16 codes of one deskew behind a ``d2c``
output stage with two sampler loads a side, then reads 127 bits of PRBS7
through code 15. The crossed columns are from the current cell, whose fixed
section was shortened after the first group. The locked columns are from the
runs behind the datasheet, section 5.5, on the earlier fixed section.

========================  =====  =====  =====  =========  =======  ==========  ================  ================
Figure                    tt     ss     ff     ss_wire2x  ss_cold  ff_hot_low  ss_fast_passives  ff_slow_passives
========================  =====  =====  =====  =========  =======  ==========  ================  ================
code 0 (ps)               180.2  242.6  142.1  280.4      209.4    160.6       228.0             133.3
range over 15 steps (ps)  38.59  42.43  38.04  42.08      39.15    41.11       42.35             37.95
largest step (ps)         2.68   2.95   2.75   2.94       2.71     2.86        2.95              2.70
least step (ps)           2.45   2.54   2.39   2.51       2.31     2.43        2.40              2.29
reversals                 0      0      0      0          0        0           0                 0
PRBS7 errors in 127 bits  0      0      0      0          0        0           0                 0
========================  =====  =====  =====  =========  =======  ==========  ================  ================

On the earlier fixed section the crossed corners gave a range of 41.20, 42.43
and 38.04 ps and a code 0 delay of 171.1, 242.6 and 142.1 ps at ff_hot_low,
ss_fast_passives and ff_slow_passives. The change moved code 0 and left the
range and the steps within 0.15 ps. The cell holds no resistor or capacitor,
so on the earlier cell ss_fast_passives and ff_slow_passives repeated ss and
ff exactly. Every measured corner keeps the range over the 37 ps that the
plan's timing budget needs and the steps between 2 and 3 ps.

The ss_cold column comes from the current cell with the bench started from
0 V. The delay deck of sixteen instances found no operating point at ss_cold,
because the MOS-capacitor loads carry almost no leakage there, so both decks
of the bench now run their transient with ``uic`` while the supply ramps up
in 20 ps, and the first input edge comes after 300 ps of settling. On the
current cell this start gives the same figures as the operating-point start
at tt, ss, ff and ss_wire2x to 0.001 ps. At ss_cold the bench took 119 CPU
seconds.

3.2 Demultiplexer
-----------------

``bench/demux4_tb.py`` runs two real samplers and two ``demux4`` at the far
slice of an eight-slice spine branch with replica loads and the real
``clkdiv``, on 128 bits of PRBS7. Every margin is the least over the burst.
The locked columns are from the runs behind the datasheet, section 5.6, on
the same circuit.

=================================  =====  =========  =======  ==========  ================  ================
Figure                             tt     ss_wire2x  ss_cold  ff_hot_low  ss_fast_passives  ff_slow_passives
=================================  =====  =========  =======  ==========  ================  ================
errors in 128 bits                 0      0          0        0           0                 0
d setup, rising demux (ps)         76.7   34.3       66.9     78.6        63.4              83.3
d hold, rising demux (ps)          120.8  140.1      129.2    119.1       131.2             114.7
d setup, falling demux (ps)        76.7   55.0       67.5     78.6        65.5              83.3
d hold, falling demux (ps)         119.2  106.2      125.5    117.8       125.1             114.0
divider setup, rising demux (ps)   51.6   18.4       37.7     54.4        31.2              64.4
divider hold, rising demux (ps)    123.0  145.2      129.8    121.3       132.9             115.1
divider setup, falling demux (ps)  151.8  103.0      138.5    154.5       132.5             164.4
divider hold, falling demux (ps)   23.0   43.5       29.7     21.3        32.8              15.1
``q`` setup to div4 falling (ps)   471.6  458.1      465.1    474.1       468.6             471.8
``q`` hold to div4 falling (ps)    225.6  230.4      230.5    223.0       225.5             226.2
power per demux (µW)               15.6   19.1       12.7     16.2        14.0              18.8
=================================  =====  =========  =======  ==========  ================  ================

Every crossed corner reads the 128 bits without error. The least margin of
any corner is the divider hold of the falling demux at ff_slow_passives,
15.1 ps against 23.0 ps at tt. The divider setup of the rising demux, least
at ss_wire2x (18.4 ps), stays above 31 ps at the crossed corners.

3.3 Sampler
-----------

``bench/clocking_tb.py sampler`` measures the aperture offset, the clock to q
with CMOS inputs into 1 fF, the smallest static input that decides within
50 ps, and the clock pin capacitance. The locked columns were run here.

=====================  ====  =====  =====  =======  ==========  ================  ================
Figure                 tt    ss     ff     ss_cold  ff_hot_low  ss_fast_passives  ff_slow_passives
=====================  ====  =====  =====  =======  ==========  ================  ================
aperture offset (ps)   7.57  10.02  6.07   8.87     7.71        10.10             6.07
clock to q, 1 fF (ps)  25.6  35.7   19.4   33.0     23.6        34.1              20.2
minimum input (mV)     20.5  126    0.339  132      3.75        110               0.448
clock pin (fF)         0.92  0.83   1.07   0.82     1.04        0.83              1.07
=====================  ====  =====  =====  =======  ==========  ================  ================

The plan gives 30 ps of clock to q at tt, where the sampler takes 25.6 ps.
ss takes 35.7 ps and the slow crossed corners a little less, so no crossing
is slower than ss. The clock pin is over the plan's 1 fF at both fast
crossed corners, as it is at ff.

3.4 Receiver front end
----------------------

``bench/front_tb.py`` drives one DQ receiver from 0.5 V behind 40 Ω with 25 ps
edges into the termination, with ``d2c`` loaded by a deskew input and the bias
also feeding sixteen quiet receivers. The locked columns were run here.

=====================================  =====  =====  =====  =========  =======  ==========  ================  ================
Figure                                 tt     ss     ff     ss_wire2x  ss_cold  ff_hot_low  ss_fast_passives  ff_slow_passives
=====================================  =====  =====  =====  =========  =======  ==========  ================  ================
``rx_af`` gain (dB)                    15.76  13.44  17.36  13.44      15.64    13.98       11.48             18.78
``rx_af`` bandwidth (GHz)              10.5   8.9    13.3   8.3        9.2      12.7        11.8              9.9
``rx_af`` input noise (µV rms)         582    774    527    749        570      768         918               473
``rx_af`` delay (ps)                   18.5   20.1   16.1   21.2       21.0     15.3        15.8              20.8
``d2c`` delay (ps)                     29.6   37.2   24.5   43.6       37.0     26.3        34.9              28.7
``rx_af`` power (µW)                   236    223    289    223        166      319         277               221
``d2c`` power (µW)                     44.1   36.1   56.4   37.3       31.9     51.2        42.0              47.1
bias power, on (µW)                    57.5   57.4   68.7   57.4       41.2     80.2        74.6              51.5
``rx_af`` settled after ``pd_n`` (ns)  1.09   1.04   0.97   1.11       1.28     0.82        0.87              1.17
=====================================  =====  =====  =====  =========  =======  ==========  ================  ================

The ``rx_af`` gain drops to 11.48 dB at ss_fast_passives, under the 12 dB
that the plan's amplitude budget gives it, because the gain follows the load
resistors more than the constant-gm bias makes up for. Going from rscale
1.15 to 0.85 takes 2.0 dB off the gain at ss and 1.4 dB at ff. The input
noise is over the plan's 0.5 mV at every corner but ff_slow_passives, as it
is at the locked corners.

The table is from the loads of 1.45 k and 6 k. With a first-stage load of
1.6 k and a second-stage load of 6.5 k, now in the cell, the same bench gave
12.25 dB at ss_fast_passives and at least 14.11 dB at every other corner,
with the bandwidth at least 8.0 GHz and 0.9 ps more ``rx_af`` delay at tt.
The failure note ``crossed-rx_af-gain-fast-passives`` gives these runs.

3.5 Receiver offset
-------------------

``bench/rx_offset.py`` draws a threshold shift of 15 mV over the square root
of the fin count for every transistor of ``bias``, ``rx_af`` and the limiter,
and finds the DC input at which the limiter output crosses. The crossed runs
used seeds 1 to 10 (DQ) and 101 to 110 (DQS). The locked columns are the
50-seed figures of the datasheet, section 5.2.

=======================  ====  ====  ====  =========  ================  ================
Figure                   tt    ss    ff    ss_wire2x  ss_fast_passives  ff_slow_passives
=======================  ====  ====  ====  =========  ================  ================
DQ receiver worst (mV)   6.76  7.46  6.61  7.46       7.60              5.88
DQ receiver sigma (mV)   3.26  3.72  3.16  3.72       3.18              2.88
DQS receiver worst (mV)  7.76  9.19  7.52  9.19       5.68              4.43
seeds per receiver       50    50    50    50         10                10
=======================  ====  ====  ====  =========  ================  ================

The worst DQ offset stays well inside the specification's 25 mV, and the
DQS offset inside the plan's 10 mV, but ten seeds say less about the worst
case than fifty.

3.6 Strobe delay line
---------------------

``bench/dqs_delay.py`` runs all 128 codes of ``dly_coarse`` and ``dly_fine``
in one transient, driven by ``dqs_gate`` and loaded by ``clkbuf`` on the
spine, and times each code from the line input to the line output and to the
far slice of the spine. The carry step is the step from code 8k+7 to 8k+8, T
is the coarse tap and F the fine step. The locked columns are from the same
bench on the netlists of commit 95b11db.

=============================  =====  =====  =====  =========  ==========  ================  ================  ===========
Figure                         tt     ss     ff     ss_wire2x  ff_hot_low  ss_fast_passives  ff_slow_passives  ff_hot_high
=============================  =====  =====  =====  =========  ==========  ================  ================  ===========
span (ps)                      144.1  195.4  113.9  248.7      137.1       195.4             113.9             124.8
largest step (ps)              1.39   1.83   1.13   2.37       1.35        1.83              1.13              1.26
reversals                      0      0      0      0          0           0                 0                 0
least carry step (ps)          0.61   0.98   0.34   1.91       0.27        0.98              0.34              0.20
largest carry step (ps)        1.22   1.66   0.67   2.37       0.68        1.66              0.67              0.38
coarse tap T (ps)              9.06   12.29  7.15   15.68      8.60        12.29             7.15              7.82
fine step F (ps)               1.18   1.58   0.95   1.94       1.16        1.58              0.95              1.07
T − 7F (ps)                    0.84   1.26   0.46   2.12       0.45        1.26              0.46              0.31
far slice, largest step (ps)   1.39   1.86   1.13   2.40       1.36        1.84              1.14              1.25
far slice, reversals           0      0      0      0          0           0                 0                 0
far slice, least carry (ps)    0.61   0.99   0.34   1.81       0.26        0.98              0.34              0.20
far slice, largest carry (ps)  1.22   1.61   0.67   2.27       0.68        1.64              0.66              0.38
=============================  =====  =====  =====  =========  ==========  ================  ================  ===========

The line holds no resistor or capacitor of its own, so ss_fast_passives and
ff_slow_passives repeat ss and ff at the line output. Every corner keeps the
span, the largest step and the order of the codes inside the specification's
rows, at the line output and at the far slice. The least carry step is
smallest at ff_hot_high, 0.20 ps at the far slice (failure note
``dly-fine-carry-fast-hot``).

3.7 Read gate
-------------

``bench/dqs_gate_tb.py tap`` times the arm edge at 20 gate codes, and
``bench/dqs_gate_tb.py clear`` runs a latch that powers up open and is
cleared, a gate three strobe cycles late that hangs and is cleared, and an
on-time 32-bit read at strobe code 127, through the whole strobe path with the
channel. The locked columns are from the datasheet, section 5.4.

The tap figures are listed below.

============================  ====  ====  ====  =========  =======  ==========  ================  ================
Figure                        tt    ss    ff    ss_wire2x  ss_cold  ff_hot_low  ss_fast_passives  ff_slow_passives
============================  ====  ====  ====  =========  =======  ==========  ================  ================
gate tap at code 0 (ps)       100   126   82    143        121      91          112               96
largest fine step (ps)        41.9  60.0  29.8  62.5       56.9     31.8        36.5              50.8
tap span, codes 0 to 63 (ps)  2575  3686  1813  3726       3503     1936        2259              3105
============================  ====  ====  ====  =========  =======  ==========  ================  ================

The clear and burst figures, at strobe code 127 and gate code 8, are listed
below.

================================  ===  ===  ===  =========  =======  ==========  ================  ================
Figure                            tt   ss   ff   ss_wire2x  ss_cold  ff_hot_low  ss_fast_passives  ff_slow_passives
================================  ===  ===  ===  =========  =======  ==========  ================  ================
``gate_clr`` to gate shut (ps)    41   52   34   62         49       39          52                34
gate open before edge 0 (ps)      226  222  224  217        229      217         209               238
rising edges passed, 32-bit read  19   19   19   19         19       19          19                19
close before rising edge 19 (ps)  72   62   77   53         65       72          62                78
``rstn`` fall after close (ps)    666  869  492  903        871      501         530               831
shortest div2 pulse (ps)          193  189  196  183        189      194         190               196
first edge through a late gate    3    3    3    3          3        3           3                 3
================================  ===  ===  ===  =========  =======  ==========  ================  ================

Every check of the bench passes at every crossed corner. The taps rise with
the code, the fine step stays under the plan's 75 ps and the span over its
1.6 ns, and the clear, the late gate and the on-time read behave as at the
locked corners. The tap is an RC delay, so its span at ss_fast_passives is
1.4 ns shorter than at ss, and ff_hot_low (1936 ps) comes nearest to the
1.6 ns.

3.8 Strobe duty
---------------

``bench/line/strobe_duty.py`` drives the whole strobe path at its pads through
40 Ω with a differential burst and times the high time of each stage at codes
0, 64 and 127. The table gives the high time less half a period at code 0,
and the far-slice phase (clkb rise less clk rise less half a period at slice
8) at each code, all in ps.

==========================  =======  ==========  ================  ================
Figure                      ss_cold  ff_hot_low  ss_fast_passives  ff_slow_passives
==========================  =======  ==========  ================  ================
``d2c_dqs`` output, code 0  0.48     0.69        1.16              -0.30
gate output, code 0         1.40     1.05        1.47              1.47
line output, code 0         1.14     0.72        1.34              1.12
clk at ``clkbuf``, code 0   1.44     0.28        2.51              0.35
clkb at ``clkbuf``, code 0  2.31     0.23        4.15              0.02
far-slice phase, code 0     2.39     0.64        3.80              0.49
far-slice phase, code 64    1.89     0.28        3.00              0.36
far-slice phase, code 127   2.07     0.54        3.34              0.51
==========================  =======  ==========  ================  ================

The far-slice phase is over the 2.6 ps that the plan's timing budget gives
the strobe duty at ss_fast_passives, within it at ss_cold, and within 0.64 ps
at the fast crossed corners. Most of it is added by the clkb side of
``clkbuf`` and by the gate's output stage, while the restoring stages of
``dly_fine`` take a little of it away.

On the same netlists the bench gives a far-slice phase of 0.93 to 1.24 ps at
tt, 0.00 to 0.15 ps at ff, 3.56 to 4.41 ps at ss and 4.13 to 5.25 ps at
ss_wire2x over the three codes, so tt and ff meet the 2.6 ps and the slow
locked corners do not. The crossed corners add no new cause.

4. Misses
=========

No row of the specification was missed at a crossed corner. The worst DQ
offset is 7.60 mV against 25 mV, and the delay line keeps a span of at least
113.9 ps, a largest step of at most 1.84 ps and no reversal, at its output
and at the far slice. The cases below stopped or missed a figure of the plan.

- The ``sampler`` clock pin is 1.04 fF at ff_hot_low and 1.07 fF at
  ff_slow_passives, against the plan's 1 fF (ff gives 1.07 fF).
- The strobe's far-slice phase is 3.00 to 3.80 ps at ss_fast_passives,
  against the 2.6 ps of the plan's timing budget.
- On the netlists of commit 95b11db, and on those of commit dd2cc18 before
  the change of ``dly_fine``, ``bench/front_tb.py`` and the front-end run of
  the lane bench stop at ff_slow_passives, because ngspice finds no
  operating point for the front-end deck (the bias nodes go to NaN). The
  front-end column of section 3.4 at that corner is from the netlists of the
  first group, and the lane bench does not run there
  (``front-op-ff-slow-passives`` in ``signoff/pending``).

The ``rx_af`` gain of 11.48 dB at ss_fast_passives, under the 12 dB of the
plan's amplitude budget, was met by the loads of section 3.4, and the deskew
now runs at ss_cold. The failure notes ``crossed-deskew-ss-cold-start``,
``crossed-rx_af-gain-fast-passives``, ``crossed-sampler-clock-pin`` and
``crossed-clkbuf-duty-slow`` give the causes, and the last two give the
cell changes tried against each open miss with their figures. The sampler
and ``clkbuf`` cuts described there meet the plan figure at the corners that
missed, but neither is taken.
