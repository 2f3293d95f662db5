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

The fix is to make the stage after the first ramp's inverter a NOR with ``gate_en``, so that a
rising ``gate_en`` starts the second ramp at once and the first ramp times only the fall. On a copy
of the netlist, in the same single-gate runs, the arm delay at code 63 then moved by at most 1.8 ps
(ss) and 1.5 ps (ss_wire2x) between the idle state and 6.4 ns of low time. The rise delay at
code 63 fell by 77 ps at ss and the fall delay grew by 12 ps, which moves the delayed fall against
the strobe. The schematic keeps the inverter until the changed gate has passed the gate bench and
the gate sweep of ``bench/gate_window.py`` at every corner.
