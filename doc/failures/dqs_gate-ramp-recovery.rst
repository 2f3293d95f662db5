Gate opening set by the low time before a read
==============================================

The recovery part of ``bench/dqs_gate_tb.py`` runs two one-word reads at strobe code 127 with
``gate_en`` low for four word cycles (6.4 ns) between them, the least that the sweeps of
``train_seq`` leave, and compares the second opening with the first, which starts from the idle
gate. At gate codes 0 and 32 the two agree within 2.1 ps at tt, ss and ss_wire2x. At code 63 the
second read opens 14.7 ps (tt), 23.9 ps (ss) and 29.9 ps (ss_wire2x) early, against 5 ps allowed.
Both reads still pass edge 0 first, with 11 edges and a clean close.

The first ramp recharges through its 16.5 kohm resistor with the code's capacitors, and its NMOS
switches stop conducting near vdd less a threshold, so the capacitors creep on for tens of
nanoseconds. At ss and code 63, 6.4 ns after ``gate_en`` falls, ``ramp_a`` stands at 0.47 V and
``ca5`` at 0.46 V. The next rising ``gate_en`` pulls the ramp down from there, passes its inverter
sooner and starts the second ramp early. In a single-gate run at ss and code 63, arm rose
3861.8 ps after ``gate_en`` following 6.4 ns of low time, 3877.6 ps after 12.8 ns, 3883.8 ps after
51.2 ns and 3887.5 ps from the idle state, while the fall delay stayed at 3894.4 ps.

The stage after the first ramp's inverter is now a NOR of ``edge_ab`` and ``gate_en`` (8-fin
PMOS in series, 4-fin NMOS), so a rising ``gate_en`` starts the second ramp at once and the first
ramp times only the fall. The gate bench with every part (``bench/dqs_gate_tb.py``) then passes all
of its checks at tt, ss, ff and ss_wire2x. At code 63 the second read opens within 0.1 ps of the
first at every corner, and at codes 0 and 32 within 0.2 ps. The rise delay no longer includes the
first ramp's fall and its inverter, so the tap at code 0 is 7 ps (ff) to 17 ps (ss_wire2x) shorter
and the span from code 0 to 63 is 33 ps (ss) to 39 ps (ss_wire2x) shorter, still 1813 ps at ff. The
fall delay now exceeds the rise by up to 122 ps (ss), which is still small against the four strobe
cycles in which arm may fall before the close. The figures of the bursts, the clears and the idle
runs stay within 1 ps of the former netlist. With parameter files made on the changed gate, the
trained gate code moves up by one at tt, ss and ff, and the gate sweep of ``bench/gate_window.py``
keeps five (ss, ss_wire2x) to eleven (ff) passing fine taps around it.
