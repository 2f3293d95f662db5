Gate taps at ff: a model gate line from an unsettled start
==========================================================

The logic bench cases gate_tap_0_ff, gate_tap_8_ff and gate_tap_15_ff ended with ``train_fail``
after 78 to 87 cycles on the ff parameters, while the same cases passed at ss and cold training
passed at ff. Each started from a gate 300 ps (900 ps at code 60) after the first strobe edge.

The trace showed each coarse batch of the gate search crossing a single late-count boundary (late
counts 2, 2, 3, 3 from code 0, 2, 2, 2, 3, 3 from code 28 and 4, 4, 5, 5 from code 48), because
the ff parameters gave 91.5 ps a coarse tap and a line that ended at 1459 ps, while the gate's block
bench measured 1847 ps from code 0 to 63. The parameters were wrong. The model times the gate at
coarse tap 15 in a run that starts from zero with ``gate_en`` rising 300 ps later, and the first
ramp of ``dqs_gate`` recharges through its resistor with the code's capacitors, up to 4 ns at ss.
Until that ramp passes its inverter the second ramp charges as well, so arm rose early. Arm runs at
code 60 with ``gate_en`` rising after 0.3 ns and after 8 ns (15 ns at ss_wire2x) put tap 15 21 %
short at ff (1460 against 1850 ps), 16 % at tt and 12 % at ss_wire2x, and every tap between was
short in proportion.

The arm run now starts from the idle state that a long low ``gate_en`` leaves (first ramp and its
capacitors at vdd, second ramp empty). Tap 15 then reads 1862, 2611 and 3773 ps at ff, tt and
ss_wire2x, within 13 ps of the long settle, and the model's tt line gives 333.5 ps from code 0 to
8 against 332.8 ps on the block bench. With the parameters made again by ``make params`` at every
corner, all 18 cases of ``make logic`` pass, the three gate-tap ff cases among them.

A wider coarse batch for taps under 150 ps was also tried in ``train_seq``, because the wrong
parameters made a batch too short to span two late-count boundaries. On the corrected parameters it
changed 2 of the 222 runs of ``make gate-sweep`` at ff and none at the other corners, so it was not
kept, and the sequencer is the one that ran before.
