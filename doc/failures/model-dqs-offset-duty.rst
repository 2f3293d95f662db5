Strobe duty of a DQS receiver offset underestimated by the model
===============================================================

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
