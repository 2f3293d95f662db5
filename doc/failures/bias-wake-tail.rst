Bias wake tail from the core start-up and the vbp branch
=========================================================

The block table of the architecture (jardq read path: architecture, section 2) gives ``bias`` a wake
of 1 ns after pd_n rises. On the cells of this release the wake bench reads the bias within 5 mV of
its operating point 2.651 ns after pd_n at ss_wire2x and 1.766 ns at ff, and the rx_af output follows
at 2.281 ns and 3.273 ns. A clone of the tree at commit 2413ec5 gave the same figures to the last
digit. Attempt a3 was taken after the release (section 5).

1. Cause
--------

Two delays add. The first is the core start-up. The wake bench ramps the supplies from zero and
raises pd_n 1.4 ns later, but the beta multiplier has not settled by then. When pd_n rises, vnc lies
63.4 mV above its final value at ss_wire2x (54.6 mV at ff), and it comes within 1 mV of that value
only 7.2 ns after the supplies start to ramp (5.8 ns at ff). The always-on buffer branches copy the
core current into vbp and vbn, so the outputs carry the tail of the core. This is the vbp undershoot
and its recovery with a time constant of about 1.4 ns. A part that leaves a long power-down has a
settled core and does not see this delay.

The core is slow because its loop gain at the operating point is 0.69 at ss_wire2x. Nref and Nbeta
are both heavily degenerated (23 and 36.8 kΩ at ss_wire2x), so their effective transconductances
differ little, and the positive loop stretches its time constants by roughly 1/(1 - 0.69). The nodes
are also heavy. Nref and Nbeta put 6.2 fF of gate on vnc, and Nbeta adds 10.6 fF of drain on vpc,
each against a diode of about 30 kΩ at 5 µA.

The second delay is the vbp branch itself. With pd_n raised at 8 ns, after the core has settled,
vbp still needs 1.437 ns at ss_wire2x (0.753 ns at ff). The 50 µA of the vbp branch has to pull vbp
about 350 mV down from vdd before the 12-fin diode takes over. The lane deck holds the 15 receivers that it does not simulate as a
fixed 105 fF capacitor (121 fF at ss_wire2x), while at the operating point their tail gates hold
61.9 fF at ss_wire2x, and less while they are still off. Note that with the 16 quiet receivers of the
front-end bench as the load, the same settled core gives 0.990 ns.

The front-end bench (``bench/front_tb.py``) reads bias_settle_ns against the value at the end of its
own wake window, 4.9 ns after pd_n, and does not check that this value is steady. This does not
cause the same error. Its transient starts from the operating point with the supply steady and the
core on, so at tt vbp at the end of the window is 351.262 mV against an operating point of
351.259 mV. For the same reason, the front-end bench cannot see the start-up tail.

The diagnosis runs used the bias with the lane's loads on vbp and vbn (``Cbias_p``, ``Cbias_n``, one
DQ receiver and one strobe receiver), the supplies ramped from zero and pd_n at 1.5 ns, as in the
wake bench. Their bias settling lies within 0.02 ns of the wake bench for the unchanged cell and for
every attempt at both corners.

2. Attempts
-----------

Each attempt was made in ``design/bias.sch`` of a scratch clone of the tree and netlisted with
``make netlist``. The clone is not part of the project, so the device changes of each attempt are
the ones listed here.

1. Small core (a1). Nref, Nmirp, Nmirn, Nisop and Nisnp are 8 fins and Nbeta is 64, with all
   resistors unchanged. This removes three quarters of the core's device capacitance at about the
   same loop gain.
2. Low loop gain (a2). Rref is 2 kΩ and Rbeta 14 kΩ, which keeps the 12 kΩ difference that sets the
   current, and Risnp is 2.7 kΩ, which keeps the vpi branch at 5 µA. The loop gain falls to 0.39.
3. Low loop gain, half core and a doubled vbp branch (a3). The resistors are as in a2, and the core
   and buffer mirrors are 16 fins, with Nbeta at 128. The vbp branch carries 100 µA at the same
   current density (Nsrcp 160 fins, Rsrcp 1 kΩ, Ndiop 24, Nenp 16), so vbp does not move.

The following table gives the figures of each attempt. Settling is in ns after pd_n. The spreads
are the standard deviation over the 50 DQ seeds of the offset bench, with every bias transistor
mismatched, of the current of one rx_af tail (84 fins on vbp) and of one 8-fin sink on vbn.

=================================================  =========  =======  =======  =======
Figure                                             unchanged  a1       a2       a3
=================================================  =========  =======  =======  =======
wake bench, ss_wire2x, bias within 5 mV            2.651      1.463    1.207    0.707
wake bench, ss_wire2x, rx_af output within 5 mV    2.281      2.033    1.602    1.316
wake bench, ff, bias within 5 mV                   1.766      0.751    0.663    0.410
wake bench, ff, rx_af output within 5 mV           3.273      1.041    0.846    0.623
wake bench, slowest step ss_wire2x / ff            2.651 /    2.033 /  1.602 /  1.316 /
                                                   3.273      1.041    0.909    0.623
lane loads, ss_wire2x, vnc error at pd_n (mV)      63.40      2.96     8.44     1.48
lane loads, ss_wire2x, bias with the core settled  1.437      1.469    1.427    0.723
core loop gain, ss_wire2x                          0.691      0.715    0.392    0.414
bias power, on, tt (µW)                            57.47      57.17    57.91    93.68
bias power, power-down, tt (µW)                    14.83      14.75    14.98    14.99
bias power, power-down, ff (µW)                    17.63      17.46    17.63    17.62
bias start-up, tt (ns)                             3.807      1.017    1.900    1.058
rx_af gain, tt (dB)                                16.50      16.49    16.53    16.55
rx_af delay, tt (ps)                               19.40      19.41    19.37    19.37
rx_af bandwidth, tt (GHz)                          10.20      10.19    10.23    10.24
tail current spread, tt (%)                        8.57       13.84    7.20     7.79
sink current spread, tt (%)                        14.78      19.59    15.83    18.17
=================================================  =========  =======  =======  =======

The small core settles before pd_n, but vbp then waits on its own branch and stays at 1.46 ns at
ss_wire2x, while the current spread rises by three fifths. The low loop gain is faster on the wake
bench (1.207 ns), but only because its core still carries extra current at pd_n (vnc 8.4 mV high),
which speeds the pull-down of vbp. With the core settled, it gives 1.427 ns. Only a3 brings the bias
within 5 mV in less than 1 ns at both corners, and it does so with the core settled as well (0.723 ns
at ss_wire2x, where vbn is now the slower line, and 0.387 ns at ff).

On the wake bench at ss_wire2x, the rx_af output of a3 is the slowest step at 1.316 ns, although
the bias is steady. Between 0.7 and 8.5 ns after pd_n the victim pad rises by a further 8.8 mV
(126.45 to 135.26 mV above VREF), and the rx_af output follows by 5.9 mV. This is the slow tail of
the pad after DQ went high shortly before pd_n, and the bias plays no part in it.

3. Runs
-------

Every run was made in that clone at commit 2413ec5 with ``design/bias.sch`` as each attempt
had it, through ``scripts/record.py``, and its record was written under ``doc/runs`` of the clone as
``biaswake_<attempt>_<run>``. The attempt is ``base``, ``a1``, ``a2`` or ``a3``. Every script ran
under ``.venv/bin/python``, and the wake and front-end runs also under ``/usr/bin/time``. The runs
are listed in the following table.

=======================  ======================================================================================
Record                   Command (run folder)
=======================  ======================================================================================
wake_<corner>            ``bench/wake.py --corner <corner> --work build/wake/<attempt>_<corner>``,
                         at ss_wire2x and ff
front_tt                 ``bench/front_tb.py --corner tt --work build/front_tb/<attempt>_tt``
laneload_<corner>        ``build/biasdiag/lanelike.py <corner> <attempt> attempts/<attempt>/bias.spice``,
                         with ``8e-9`` added for the settled runs (``laneload_settled_<corner>``)
loopgain_ss_wire2x       ``build/biasdiag/loopgain.py ss_wire2x <attempt> attempts/<attempt>/bias.spice``
mismatch_tt              ``build/biasdiag/mc.py tt <attempt> attempts/<attempt>/bias.spice``
operating_points         ``build/biasdiag/op.py attempts/{base,a1,a2,a3}/bias.spice``
base_front_final_tt      ``build/biasdiag/front_final.py build/front_tb/base_tt tt attempts/base/bias.spice``
tailcap_<corner>         ``build/biasdiag/tailcap/tailcap.py <corner> attempts/base/bias.spice``
frontload_<mode>         ``build/biasdiag/diag.py ss_wire2x <mode> attempts/base/bias.spice``
a3_wake_tail_ss_wire2x   ``build/biasdiag/wake_tail.py build/wake/a3_ss_wire2x ss_wire2x``
=======================  ======================================================================================

The eight wake runs took 2126 CPU-s and the four front-end runs 135 CPU-s. The offset bench, the
lane and sign-off were not run on any attempt, and the front-end bench ran at tt alone. The spreads
above are for the bias alone and do not give the receiver offset. Neither the wake bench nor t_wake
was changed.

4. Choice and cost
------------------

a3 is the best of the three. It meets the 1 ns wake at ss_wire2x and ff, and the slowest step of the
wake bench falls to 1.316 ns at ss_wire2x and 0.623 ns at ff, inside t_wake at both. It starts up in
1.06 ns at tt, its power-down power is 14.99 µW at tt, and the rx_af gain and delay at tt move by
0.05 dB and 0.03 ps. The doubled vbp branch costs 36.2 µW with the bias on at tt (93.68 against
57.47 µW). Of this, the lane's energy carries a sixteenth, 0.23 fJ a bit at 10 Gb/s. The sink
current spread rises from 14.78 to 18.17 %, most likely because the vpi copy now mirrors a 16-fin
Nref with only 2 kΩ of degeneration. The tail current spread falls from 8.57 to 7.79 %. Taking a3
changes every figure that depends on the bias, so the offset bench, the lane, the wake bench at every
corner and the datasheet must all be run again. The rx_af output at ss_wire2x then waits on the pad
tail rather than on the bias.

5. Change taken
---------------

Attempt a3 is in ``design/bias.sch`` with the sizes of section 2. Its operating point with pd_n
high, its power with pd_n high and low, and the time its core takes from zero supply to within
0.2 mV of vnc with pd_n low are given in the following table for the locked and crossed corners.
Every figure comes from ``bench/wake.py --bias-only`` at commit 4bb0f49 (records
``wake_bias_<corner>``). vnc is the same with pd_n low to the last digit shown.

==================  =======  =======  =======  ========  ========  ========
Corner              vbp      vbn      vnc      power on  power pd  core
                    (mV)     (mV)     (mV)     (µW)      (µW)      (ns)
==================  =======  =======  =======  ========  ========  ========
tt                   350.46   298.42   231.93     93.68     14.99     1.956
ss                   311.11   302.18   217.38     93.96     15.33     2.229
ff                   387.27   294.97   233.47    110.47     17.62     1.691
ss_wire2x            311.11   302.18   217.38     93.96     15.33     2.286
ss_cold              309.35   308.78   248.10     68.08     10.96     2.171
ff_hot_low           328.02   283.33   199.95    130.81     21.19     1.706
ss_fast_passives     283.34   321.97   229.40    122.12     20.81     1.704
ff_slow_passives     405.90   282.34   225.34     82.12     13.03     2.211
==================  =======  =======  =======  ========  ========  ========

The power at tt equals that of section 2. The wake bench now starts its timed case from a settled
core, and the lane raises pd_n once the core has settled (``wake-power-up-timed``). With a3 the
bias settles within 5 mV 0.723 ns after pd_n at ss_wire2x and 0.385 ns at ff, and t_wake is 3 ns
again. The rx_af gain, delay and bandwidth, the current spreads, the offset bench and the front-end
bench were not run again with a3 in the tree.
