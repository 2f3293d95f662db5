Sample point of the worst ss part outside its limit
===================================================

The strobe receiver (``rx_af`` and ``d2c_dqs``) drives the read gate and the clock spine, and the
rising and falling strobe edges clock the even and odd bits. One DQS code places both, so any duty
error of the strobe at the spine root moves the two sampling points apart by that amount.

1. Failing case
---------------

The worst-part lane at ss (``bench/worst_part.py --corner ss``, run folder ``build/worst_part/ss``)
places DQ seed 20 in bit 0 and DQS seed 112 in the strobe receiver, with their mismatch in ``rx_af``
and in ``d2c`` or ``d2c_dqs``. Its positive part misses the sample_point row, whose limit is a
``lane.center_error_ui`` of at most 0.08. The figures of that run are given below.

=================================  ============  ============
Figure                             positive ss   negative ss
=================================  ============  ============
center_error_ui                    0.0938        0.0267
eye_width_ui                       0.6174        0.8345
errors in 128 bits                 0             0
lane_strobe_duty_ps                11.96         -2.65
model_strobe_duty_ps               5.48          0.51
DQS code                           52            54
=================================  ============  ============

The nominal part of the same run has 2.89 ps of strobe duty at the spine root.

2. Cause
--------

As found for the model's strobe duty (Strobe duty of a DQS receiver offset underestimated by the
model), most of the duty error of a strobe part comes from mismatch inside ``d2c_dqs`` and not from
its input offset. The strobe receiver was run alone at ss for seeds 101 to 112: the DQS channel and
DRAM driver, the termination, the mismatched ``rx_af`` and ``d2c_dqs`` of each seed on the nominal
bias, loaded by ``dqs_gate``, for 4.4 ns of a 5 GHz strobe. The duty is the mean width of the last
six high pulses of the ``d2c_dqs`` output less 100 ps. The transient starts with ``uic``, because
the operating point fails for seeds 102, 104, 105, 107 and 110, and the duty moves by less than
0.2 ps over the last six pulses. On the unchanged cells (the base clone, recorded with commit 942e09b) the nominal
part gives -0.35 ps and the twelve seeds scatter with 2.96 ps standard deviation, worst 6.35 ps
(seed 112), 5.94 ps (seed 102) and -4.02 ps (seed 111).

Seed 112 delays only the falling output edge (53.43 ps against 49.20 ps on the rising edge) and
seed 102 moves both edges apart about the nominal delay. The table below gives the duty with the
mismatch removed from one device group of ``d2c_dqs`` at a time, all else of the seed kept.

======================================  ========  ========  ========
Mismatch removed from                   102 (ps)  111 (ps)  112 (ps)
======================================  ========  ========  ========
nothing                                 5.94      -4.02     6.35
tail and input pairs                    4.17      -3.66     6.41
mirrors (``Nmir*``)                     3.49      -4.19     0.94
first inverters, headers, clamps        4.41      -2.62     6.88
keepers, output inverters, hysteresis   6.44      -3.43     6.16
======================================  ========  ========  ========

The duty of seed 112 is set almost wholly by its mirror pair, which sinks the falling edge of xp.
Seeds 102 and 111 keep most of their duty with any one group clean, so their share lies in
``rx_af`` or is spread over several groups.

3. Cell changes tried
---------------------

Each change was made in its own copy of the tree and measured with the same strobe receiver runs
and seeds. The figures are given below (delays from the ``d2c_dqs`` input crossing to its output
crossing, nominal part).

==================================  =======  =====  =====  =======  ===========
Cell                                nominal  sd     worst  seed 112 delay r/f
                                    (ps)     (ps)   (ps)   (ps)     (ps)
==================================  =======  =====  =====  =======  ===========
unchanged                           -0.35    2.96   6.35   6.35     49.3 / 48.9
mirrors 6 fins                      -0.46    3.11   6.51   6.51     52.9 / 52.4
mirrors as 2-fin stacks of two      -0.21    2.94   6.05   4.23     52.0 / 51.7
tail 32 fins                        -0.27    2.65   5.41   5.41     44.7 / 44.4
==================================  =======  =====  =====  =======  ===========

Mirrors of 6 fins in place of 2 (attempt 1, a scratch clone recorded with commit 942e09b) cut the threshold spread of each
mirror device by the square root of 3, yet the duty spread rose to 3.11 ps and seed 112 stayed at
6.51 ps. The wider mirror probably runs deeper in weak inversion, where its current error per
millivolt is larger, and its capacitance slows xp and xn by 3.5 ps, so a given current error costs
more time.

Each mirror device as a stack of two 2-fin devices (attempt 2, a scratch clone recorded with commit 942e09b) doubles the
length, so the mirror runs at a higher overdrive with twice the gate area. The four added devices
draw shifts of their own, so each seed is a slightly different part. Seed 112 fell from 6.35 to
4.23 ps, but the spread stayed at 2.94 ps and the worst part (seed 102) at 6.05 ps. The delay grew
by 2.7 ps.

A 32-fin tail in place of 16 fins (attempt 3, a scratch clone recorded with commit 942e09b) doubles the current of both halves,
so xp and xn slew faster and a given current error should cost less time. The spread fell to
2.65 ps and the worst part to 5.41 ps, and the delay fell by 4.6 ps. The read gate runs of that copy
at ss (parts ``receiver`` and ``idle_zero`` of ``bench/dqs_gate_tb.py``) are compared with the
unchanged cell below.

=====================================  =========  =========
Figure (ss)                            unchanged  tail 32
=====================================  =========  =========
hysteresis at the pads (mV)            100.0      98.0
threshold margin, 9 mV offset (mV)     41.07      39.89
floor, 7 times the noise (mV)          9.84       9.84
receiver delay rise / fall (ps)        75.5/75.5  70.6/71.8
hysteresis duty cost (ps)              0.11       1.36
idle pads, receiver and clock edges    0          0
=====================================  =========  =========

The idle checks pass, but the nominal duty cost of the hysteresis rose to 1.36 ps.

4. Lane with the 32-fin tail
----------------------------

The worst-part lane was run again in the clone of attempt 3 (``bench/worst_part.py --corner
ss --sign positive --workers 2``, run folder ``build/worst_part/ss`` of that copy). Its mismatch
sweep picked the same seeds (DQ 20, DQS 112), and the DQS part now has an offset of 8.75 mV. The
figures of the positive part are compared below with the run of section 1.

=================================  =========  =========
Figure (positive ss)               unchanged  tail 32
=================================  =========  =========
center_error_ui                    0.0938     0.0485
eye_width_ui                       0.6174     0.6401
errors in 128 bits                 0          0
lane_strobe_duty_ps                11.96      9.68
nominal strobe_duty_ps             2.894      2.129
model_strobe_duty_ps               5.48       4.53
DQS code                           52         55
strobe_power_uw                    1116.7     1132.4
=================================  =========  =========

The part is inside the sample_point limit, but its strobe duty fell by only 2.3 ps. Much of the
gain in centre error comes from the shorter receiver delay and the code that training found, so
the margin of 0.031 UI is not all owed to the duty. The negative part of the same copy (``--sign
negative``, run folder ``build/worst_part/ss_negative``, DQ seed 50 and DQS seed 127) gave a
center_error_ui of 0.0271, an eye 0.8332 UI wide, 0 errors in 128 bits and -2.75 ps of strobe duty.

5. What a fix still needs
-------------------------

None of the three cells brings the strobe duty of a mismatched part near that of the nominal part.
The spread over seeds 101 to 112 falls by about a tenth at best, and seeds 102 and 111 keep most of
their duty with any one group of ``d2c_dqs`` made ideal. A lasting fix therefore needs the strobe
duty corrected after the receiver for each part, for example a duty trim at the spine root that
training sets, or separate codes for the rising and falling samplers. The link model must also
carry the duty of mismatched strobe parts from transient runs, because its offset-based figure is
about half of the lane's.
