Front-end deck finds no operating point at ff_slow_passives
===========================================================

At the crossed corner ff_slow_passives (ff models, 0.735 V, 0 °C, resistors and capacitors 15 %
high) ngspice finds no operating point for ``front_ac.cir``, the front-end deck of
``bench/front_tb.py`` and of the model's front-end run in ``bench/lane.py``. Its log reads
"Transient op failed, timestep too small" with trouble at node ``pad``, and every bias node is
NaN. The bench and the lane bench stop there, so the lane has no run at that corner on the current
cells.

It was seen with ``bench/lane.py --corner ff_slow_passives`` on the netlists of commit 95b11db and
again on those of commit dd2cc18, before the restoring stages of ``dly_fine``, and with
``bench/front_tb.py --corner ff_slow_passives`` on 95b11db. The same bench ran at that corner on the
netlists of commit 566a964 (document Crossed corners, section 3.4), and the lane bench on commit
2413ec5, so a later change of the bias core or the receiver loads is the likely cause. It has not
been traced, and no attempt at a fix has been made yet. The locked corners are not affected: the
sign-off run's model and lane benches run the same deck at tt, ss, ff and ss_wire2x.
