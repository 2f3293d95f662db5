Strobe duty of a DQS receiver offset underestimated by the model
================================================================

The link model turned the DQS receiver's offset into a strobe duty error of the offset over the DQ
pad slope (4.46 mV/ps at ss, 3.85 mV/ps at ff). The worst-part lanes (``bench/worst_part.py``, run
folders ``build/worst_part/ss`` and ``build/worst_part/ff``) moved the duty at the spine root 3.0 to
3.6 times further. The positive ss part (9.21 mV) was given 5.19 ps of strobe duty by the model
against 11.81 ps in the lane, and its lane eye was 0.628 UI wide against 0.799 UI nominal. The
model also moved its worst strobe duty toward zero instead of away from it, so the margin at 1e-12
was taken on the better strobe of the two (ff, 0.5627 UI, while the negative ff part alone gave
0.5457 UI).

The worst duty is now the nominal duty moved away from zero by the offset's duty error, and the
margin is the worse of the two strobe duties. The duty error is now the offset times a sensitivity
that the model measures at each corner: the strobe receiver (``rx_af`` and ``d2c_dqs`` on the bias,
loaded by the read gate) behind the DQS channel, with 5 mV in series with DQS_t of each sign. That
sensitivity is 0.24 ps/mV at tt and ff, 0.28 ps/mV at ss and 0.30 ps/mV at ss_wire2x, close to the pad-slope figure, because
the edge at the ``rx_af`` output over its gain is nearly as steep as the pad's. It does not explain
the lane. The seed-112 strobe part of the positive ss lane, placed in the same bench, moves the
``d2c_dqs`` output duty by +6.4 ps, as in the lane, of which +4.6 ps come from its ``d2c_dqs``
alone. Seven strobe seeds between 101 and 112 at ss move the duty by about 0.55 ps/mV of their own offset
with a scatter of about 1.5 ps. Most of the duty error of a strobe part therefore comes from the
mismatch of the ``d2c_dqs`` output stage and keepers, which moves the two edges apart without a
matching input offset. This part of the fault is still open: the model needs the duty of mismatched
strobe parts in transient, not a series offset.

In a third attempt (a scratch clone of the tree, recorded with commit 45b038e, run folders ``build/part_duty``) the model
runs the strobe part itself. The strobe duty bench above is run once more for each DQS seed, with no
series offset and with the mismatched ``rx_af`` and ``d2c_dqs`` of the seed in place
(``mismatch.part_cells``, on the nominal bias, started with ``uic`` as before). The duty error of a
part is its duty at the ``d2c_dqs`` output less the nominal one, and the part's strobe duty at the
spine root is the nominal path duty plus that error. Given the DQS seed, ``part_margin`` and
``part_parameters`` run the part once and keep its duty. For its own worst case the model runs DQS
seeds 101 to 108 at every corner and tries the nominal path duty moved by the largest and by the
smallest of their errors. The four recorded parts are compared with their lanes below, without a new
lane run (nominal path duty 2.89 ps at ss and -0.25 ps at ff, nominal ``d2c_dqs`` duty -0.52 ps at ss
and -0.37 ps at ff).

=========  ========  ==========  =================  ======================
Part       DQS seed  lane (ps)   offset model (ps)  part in transient (ps)
=========  ========  ==========  =================  ======================
ss +       112       11.96       5.48               9.58
ss -       127       -2.65       0.51               -3.61
ff +       112       6.61        1.14               4.70
ff -       135       -2.49       -1.71              -2.94
=========  ========  ==========  =================  ======================

Every sign is now right, and the largest error falls from 6.5 ps to 2.4 ps. The positive parts are
still 2.4 ps (ss) and 1.9 ps (ff) short of the lane, and the negative parts 1.0 ps and 0.45 ps too far
from zero, so the lane sits about 0.5 to 2.4 ps above the bench for every part. That shift lies
between the ``d2c_dqs`` output and the spine root or in the lane's own strobe, and it is not yet
explained. The model's worst strobe duty at ss rises from 4.44 ps to 9.11 ps (seed 102), and its
margin_1e12_ui falls from 0.6118 to 0.5651. At ff the worst duty moves from -1.30 ps to 3.29 ps (seed
102) and the margin falls from 0.5545 to 0.5358. The worst part of the eight seeds is still 2.9 ps
below the seed-112 lane, because eight seeds do not reach the tail of the fifty that the mismatch run
draws. Each seed costs 4.7 to 8.2 ngspice CPU seconds (7.2 s on average in the full ss model), so the
model's duty job grows from 18 s to about 72 s of CPU, and the whole model took 292 s at ss and 272 s
at ff. The model is measured 16 times in a CI run, so the CI run gains about 15 CPU minutes. The
attempt narrows the fault but does not fix it. The lane shift must be explained, and the seed set must
reach the worst part, before the model's worst duty can be trusted.
