Wake bench timed power-up instead of power-down exit
====================================================

Power-down keeps the bias core running and stops only the bias mirrors, the receivers, ``d2c`` and
the strobe clocks (jardq read path: architecture, section 5.4). A part that leaves power-down
therefore starts from a settled core. The wake bench of the release ramped the supplies from zero
and raised pd_n 1.5 ns later, while the core was still starting, and the lane deck did the same. The
bench read the bias within 5 mV 2.651 ns after pd_n at ss_wire2x and 1.766 ns at ff, and the rx_af
output 2.281 ns and 3.273 ns after pd_n. t_wake was raised from 3 to 4.5 ns to cover them, and the
lane's power-down exit went from 3.7 to 3.9 ns up to 5.2 to 5.4 ns.

1. Cause
--------

The bench timed power-up. When pd_n rose, vnc of the core still lay 63.4 mV above its final value
at ss_wire2x (``bias-wake-tail``), and the bias lines carried that tail.

The rx_af output at ff was slower than the bias because its bound is tighter. With DQ held high the
output is set by the tail current, and at ff it moves by 4 to 5 mV for each mV of vbp. In the exit
run of section 3, vbp lies 2.53 mV low and the output 12.4 mV high 0.5 ns after pd_n, and 0.52 mV
and 2.11 mV 0.25 ns later. Its 5 mV bound is thus a bound of about 1 mV on vbp. The release's run
shows the same ratio, with vbp rising from 376 mV to 387.0 mV over 6 ns and the output falling from
448 mV to 404.5 mV (``wake-final-value``). The release's rx_af output therefore settled only when
the tail of the core start-up on vbp had fallen to about 1 mV, 3.27 ns after pd_n. This is the bench
fault above together with the slow core, and not a fault of rx_af.

A second, smaller error is the pad. DQ went high 0.6 ns before pd_n, and the pad then rises slowly
for several ns. The rx_af output follows it. In the power-up case at ss_wire2x with the new bias,
the output still moves by 4.1 mV between 1.5 and 7 ns after pd_n while vbp stays within 0.2 mV of
its operating point. With DQ high 2.1 ns before pd_n, the pad still rises from 255.4 mV to
260.3 mV between 0.5 and 7 ns after pd_n, and the output moves by 2.5 mV from 1.5 ns on.

2. Fix
------

The bias takes attempt a3 of ``bias-wake-tail``. The wake bench has two cases, each a lane deck of
its own.

1. Power-down exit, timed against t_wake. The supplies ramp from zero with pd_n low, and pd_n rises
   5 ns later. The bench checks that vnc lies within 0.2 mV of the core's operating point with pd_n
   low when pd_n starts to rise, or it fails. DQ goes high 2.1 ns before pd_n.
2. Power-up, printed under ``powerup_`` names and not timed. pd_n rises 1.5 ns after the supplies,
   as in the release.

The exit case is a transient, not a start from an operating point. Three starts were tried on a
trial lane deck at ss_wire2x and ff, on commit 5e830dd with the lane deck changed in the working
tree. They are listed below.

1. The operating point of the whole lane with pd_n low and the supplies steady failed at tt after
   60 CPU-s, in gmin stepping, source stepping and the transient operating point alike.
2. The same operating point, seeded with a ``.nodeset`` of every node from a 3 ns power-up run with
   pd_n low, failed in gmin and source stepping at ss_wire2x and ff. At ss_wire2x the transient
   operating point then converged, in 112 CPU-s, and at ff it failed. The matrix was singular at
   internal nodes of the device model in the replica loads and the MOS capacitors of ``dly_fine``,
   whose drain and source are tied.
3. A ``.ic`` of every node from that run with ``uic``. The internal drain nodes of the device model
   take no ``.ic``, so they start at 0 V, and at ff vnc moved from 233 mV to 317 mV in the first
   time step.

With pd_n low the core settles within 0.2 mV of its vnc 1.69 to 2.29 ns after the supplies start at
the eight corners (records ``wake_bias_<corner>``, slowest at ss_wire2x). The lane deck therefore
raises pd_n 2.5 ns after the supplies (``lanedeck.T_PD_RISE``), checks vnc in the same way, and the
DRAM starts its burst t_wake later. t_wake is 3 ns again. The burst now starts at 5.5 ns, against
6.0 ns in the release.

3. Runs
-------

The runs were made with ``scripts/record.py``, the wake bench at commit a8bd825 (records
``wake_ss_wire2x`` and ``wake_ff``) and its ``--bias-only`` runs at commit 4bb0f49 (records
``wake_bias_<corner>``). The release's figures are from its own records. Settling is given in ns
after pd_n.

=====================================  =========  =========  =========  =========
Step                                   release    this fix   release    this fix
                                       ss_wire2x  ss_wire2x  ff         ff
=====================================  =========  =========  =========  =========
bias within 5 mV (vbp, vbn)            2.651      0.723      1.766      0.385
rx_af output within 5 mV               2.281      0.631      3.273      0.636
d2c output at its rail                 0.533      0.275      0.289      0.146
strobe at the samplers within 2 ps     1.326      1.026      0.708      0.409
slowest step                           2.651      1.026      3.273      0.636
t_wake                                 4.50       3.00       4.50       3.00
margin to t_wake                       1.849      1.974      1.227      2.364
power-up case, slowest step            (timed)    1.316      (timed)    0.623
=====================================  =========  =========  =========  =========

At ss_wire2x the strobe is now the slowest step, and the power-up case is held by the pad tail of
rx_af (1.316 ns). The wake bench took 536.8 CPU-s at ss_wire2x and 715.1 CPU-s at ff for both cases.

4. Lane
-------

The lane bench (``bench/lane.py --corner <corner> --work build/lanecmp/<corner>``, 128 bits) ran at
ss_wire2x on commit a8bd825 and at ff on commit 8c1810e, whose bias and lane deck are the same. The
release (dd144cc) ran the same command in a tree of its own. Every lane figure that changed is given
in the following table, release first. Each pair of lane decks (``lane.sp``) was then run again
side by side at the same time, so that their CPU compares in one hour.

=================================  ==========  ==========  ==========  ==========
Figure                             ss_wire2x   ss_wire2x   ff          ff
                                   release     a3, exit    release     a3, exit
=================================  ==========  ==========  ==========  ==========
errors in 128 bits                 0           0           0           0
pd_exit_ns                         5.409       3.911       5.233       3.735
t_wake_ns                          4.50        3.00        4.50        3.00
dqs_code                           43          44          79          82
eye_height_mv                      1310.71     1309.61     1438.98     1434.96
eye_width_ui                       0.7660      0.7628      0.7717      0.7738
center_error_ui                    0.0277      0.0414      0.0090      0.0149
model_center_error_ui              0.0192      0.0274      0.0051      0.0114
model_eh_error_pct                 1.14        1.22        2.08        2.37
model_ew_error_pct                 8.25        8.17        1.26        1.36
rx_af_eye_height_mv                516.03      518.54      662.85      661.04
rx_af_eye_width_ui                 0.7840      0.7818      0.7785      0.7806
energy_pj_bit                      0.0439      0.0444      0.0540      0.0541
bit_power_uw                       350.6       353.2       444.3       443.1
strobe_power_uw                    1414.4      1456.1      1535.4      1561.3
lane.sp CPU-s, side by side        499.3       494.5       527.3       516.2
=================================  ==========  ==========  ==========  ==========

The power-down exit falls by 1.5 ns at both corners, as much as t_wake had been raised. The lane's
CPU changes little, because the burst starts only 0.5 ns earlier than in the release. The strobe's
duty error in the model grows with a3 (strobe_duty_ps 2.945 to 3.443 ps at ss_wire2x, -0.304 to
0.167 ps at ff), training moves the strobe code by one and three steps, and the sampling point
lies further from the eye centre, 0.0414 UI at ss_wire2x against the limit of 0.08 UI. The lane
was not run at tt, ss or the crossed corners.
