.. ============================================================================
.. design_review.rst : review findings of the plan and their cover
.. ============================================================================

1. Design review
================

The plan was reviewed before design work by reviewers who had no part in it.
They worked cases by hand and simulated nothing. The table below gives each
fault they could show, its severity, the fix taken into the plan, and the test
or run that covers it. A cover marked pending belongs to a part that is not
built yet and is listed in ``signoff/pending``.

1.1 Findings of the first review
--------------------------------

The first review found eight faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - The strobe stops at the static postamble and the closed gate holds the
       dividers, so the last demux group (bits 120 to 126 of a 127-bit burst)
       never reaches ``q``.
     - Breaks the bit count and both PRBS rows.
     - Every burst ends with an 8 UI toggling postamble and 2 UI static low.
       The lane sends 128 bits, one PRBS7 period and its first bit again.
     - ``lane.bits`` = 128 at every corner, with the toggling postamble in the
       DRAM model. The logic bench's case of isolated 16-bit reads, whose
       models assert that the strobe runs on after the last bit.
   * - 2
     - Ideal fine capacitors follow ``cscale`` while the tap does not, so the
       carry from code 8k+7 to 8k+8 steps backwards at ss.
     - Breaks ``dqs_monotonic`` at ss.
     - 0 ≤ T − 7F ≤ 3 ps at every corner, sized at ss. Fine loads are
       transistor gate capacitance.
     - ``dqs_delay`` at all four corners prints the carry steps apart from the
       others.
   * - 3
     - The strobe path is about 40 ps longer than the data path, so the
       needed line delay falls to the bottom of the line and centring on a
       clipped eye lands late.
     - Breaks ``sample_point`` at ss.
     - Each DQ path carries a fixed delay of the same inverters in ``deskew``,
       so the target code sits in the middle of the line.
     - The model prints both eye edges of all 16 bits in strobe codes and
       fails when one lies outside 0 to 127.
   * - 4
     - The analog gate lags ``gate_en`` by its tap delay, so a code written in
       the gap between reads can land mid-burst and slip the dividers.
     - Breaks the logic bench and training.
     - ``dqs_gate`` returns ``gate_open``, sampled by the logic through two
       flip-flops. Codes move only while it reads closed.
     - The logic bench at gate taps 0, 8 and 15 with the ss and ff
       parameters; the models assert that no code moves while the gate is
       open.
   * - 5
     - A 25 mV receiver offset with 10 mV of VREF error costs about 20 ps of
       eye width, and a DQS receiver offset moves the strobe duty, while the
       lane runs nominal devices.
     - Breaks ``eye_width`` and ``sample_point`` on a worst part.
     - The DQ receiver is sized for 15 mV worst offset and the DQS receiver
       for 10 mV. The budget counts the distortion at each corner.
     - ``rx_offset`` prints the DQS receiver's worst offset beside the DQ
       receiver's, and the model's budget counts the distortion of the
       worst part. ``bench/worst_part.py`` runs the lane at ss and ff with
       both receivers at the worst seed of each sign (finding 26 is open).
   * - 6
     - ``t_wake`` summed typical-corner steps, while at ss the settling takes
       5.3 to 5.9 ns.
     - Breaks ``prbs_corners`` at ss.
     - ``t_wake`` is set once from the settling at ss_wire2x with at least
       1 ns of margin and used at every corner.
     - The wake bench at ss_wire2x prints each block's settling against
       ``t_wake``. The lane uses the same ``t_wake`` at every corner.
   * - 7
     - Both edges of a one-word ``gate_en`` pulse pass through the same tap,
       so an early opening closes the gate before the last rising edge.
     - Costs margin.
     - The gate closes by counting strobe cycles after ``gate_en`` falls, on a
       div4 boundary inside the toggling postamble.
     - The logic bench's gate-tap cases with the ss and ff parameters, and
       ``bench/gate_step.py``, the lane at ss with the gate one fine tap off
       each way.
   * - 8
     - ``d2c`` limits to CMOS levels, so an amplitude budget at the sampler
       passes by a volt whatever the receiver does.
     - Hides lost margin.
     - The budget is taken at the ``rx_af`` output, the last linear node.
     - ``model.budget_margin_mv`` at the ``rx_af`` output and
       ``model.budget_sampler_mv`` at the sampler inputs, with pytest cases
       of a known residual.

1.2 Findings of the second review
---------------------------------

A second reading of the plan found three more cases. Each held for the plan
as it was written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 9
     - A cold-start gate three strobe cycles late sees only nine of the twelve
       cycles of a one-word read, so it never reaches its closing count, never
       reads closed, and gate training times out. A gate latch that powers up
       open is stuck the same way.
     - Breaks gate training.
     - ``dqs_gate`` is forced shut while ``pd_n`` is low. A close forced from
       the word clock once ``gate_en`` has been low for two cycles, and
       two-word training reads, belong to the logic.
     - ``gate_clr`` from the logic; the logic bench's late-gate case and the
       ``dqs_gate`` block runs of finding 12.
   * - 10
     - ``div4`` rises at strobe edges 0, 4 and 8, so the second group of a
       one-word read reaches ``q`` only at edge 8 and an RTL on the rising
       edge of ``clk_div4`` would need edge 12, which never comes.
     - Loses the last 8 bits of every read in the logic.
     - ``demux4`` holds ``q`` through the following ``div4`` falling edge, and
       ``rx_deser`` captures ``q`` and writes its FIFO on the falling edge of
       ``clk_div4``.
     - ``rx_deser`` captures on the falling edge, the model measures ``q``
       from the ``div4`` falling edge, and the logic bench reads every word.
       The flow constraint is pending with the flow.
   * - 11
     - A spine driven from one end has about 18 ps of Elmore skew between its
       first and last slices, which with 20 ps of trace skew exceeds the
       30 ps deskew range at ff.
     - Breaks ``sample_point`` on a worst bit.
     - The spine is driven from its middle, eight slices each way, in the
       byte's hierarchy and in the lane.
     - The model measures the spine delay of each slice, gives it to the
       16-bit real-number models, and prints the deskew margin in steps for
       the worst bit and slice.

1.3 Findings of the third review
--------------------------------

The plan was revised for the logic and the model and read again against the
figures of the first lane. Five faults were found. Nothing was simulated in
that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 12
     - A training read three taps late leaves the gate open after the strobe
       stops, and the built gate has no clear input, so no code may move and
       gate training times out.
     - Gate training cannot finish on transistors.
     - ``gate_clr`` is built into ``dqs_gate``, ``dqs_path``, ``jardq_rx``,
       the port list and the real-number models. It shuts the latch and holds
       ``rstn`` low.
     - ``bench/dqs_gate_tb.py`` at every corner: a latch that powers up open
       is cleared, and a gate three strobe cycles late hangs, is cleared, and
       the next on-time burst starts the dividers on bit 0.
   * - 13
     - Gate training reads late and early on purpose, so an assertion that
       the gate opens inside the preamble fires on its own reads.
     - Stops training at every corner.
     - The gate-position assertions hold only once ``train_seq`` exports that
       the tap is placed. The others hold on every read.
     - The logic bench's late-gate and tap-sweep cases pass with every
       assertion on.
   * - 14
     - An undriven strobe (both pads at 0 V) leaves the DQS receiver at its
       offset and noise, and an open gate passes the edges it makes to the
       dividers.
     - Gate training on real parts.
     - The strobe path has its own ``d2c_dqs`` with hysteresis larger than the
       worst offset and the noise, so an idle strobe makes no edge. Both
       thresholds move together, so the cost is delay on both edges.
     - ``bench/dqs_gate_tb.py`` with idle pads, seeded noise sized from
       ``.noise`` and the receiver at zero and at the worst offset in each
       sign. The models drive an unknown value on an undriven strobe and
       assert that no edge passes the gate.
   * - 15
     - Gate taps of 169 ps (tt) and 232 ps (ss) are too coarse to place the
       gate inside a 300 ps window with a tap to spare each way.
     - Breaks the gate-tap tests and puts ``prbs_corners`` at risk.
     - ``dqs_gate`` has a fine stage of four steps under each coarse tap, one
       linear 6-bit code, at most 75 ps a step at ss_wire2x.
     - The gate tap at every corner in ``bench/dqs_gate_tb.py``; the logic
       bench at gate taps 0, 8 and 15 with the ss and ff parameters; the
       model's gate sweep of ``bench/gate_window.py``, at least five passing
       fine taps at every corner.
   * - 16
     - The model sets the codes from block delays of a few hundred
       picoseconds, so a small error moves the sampling point, and no row
       checks the model's sampling point.
     - Breaks ``sample_point`` at ss and ss_wire2x.
     - The model takes the data-to-strobe offset from a short path-level
       transient at each corner. The strobe duty error is fixed at its cause
       in ``d2c`` and the coarse line.
     - The lane prints ``model_center_error_ui`` beside
       ``center_error_ui`` at every corner on trained codes.

1.4 Changes of the architecture in this release
-----------------------------------------------

The cells were rebuilt with fewer devices and the strobe path changed, so
each change was read again for cases that it breaks. The table gives the
faults found, each with the run that showed it. These were found by running
the block benches, not by a separate review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 17
     - The gate counted its close from div4 at the samplers, which lags the
       gate by the line delay. At strobe code 64 ``rstn`` fell while the last
       postamble edge was still in the line, and div2 and div4 each made a
       runt pulse; 60 ps more lag and the gate would never close.
     - An extra word in ``rx_deser``, or a hung gate.
     - The gate counts its own ``inp`` falling edges and ``rstn`` falls
       slowly after the close.
     - ``bench/dqs_gate_tb.py`` at strobe codes 0 and 127 at every corner: no
       div2 pulse under 184 ps, ``rstn`` after the last retimed group.
   * - 18
     - A clear two word cycles after ``gate_en`` falls shuts a gate that is
       still working, because the delayed gate lags ``gate_en`` by up to
       3.8 ns at ss_wire2x.
     - Cuts the last words of a read.
     - ``jardq_ctrl`` raises ``gate_clr`` after 4 + ``gf[5:4]`` word cycles.
     - The logic bench's gate-tap cases at taps 0, 8 and 15.
   * - 19
     - ``d2c`` kept its outputs high 3.6 ps (tt) to 9.3 ps (ss_wire2x) longer
       than half a period, which is most of the strobe's duty error and
       pulse-width distortion on every DQ.
     - Breaks ``sample_point`` at ss_wire2x.
     - Balanced output inverters and a cross-coupled pair on the outputs, in
       ``d2c`` and ``d2c_dqs``.
     - ``bench/line/d2c_duty.py`` at every corner; the lane's
       ``center_error_ui``.
   * - 20
     - The cross-coupled pair gives ``d2c`` a small hysteresis, and a DC sweep
       of the receiver offset stops at its fold.
     - Breaks ``rx_offset``.
     - The offset is the midpoint of the trip points of one ramp up and
       down, and a stalled run is repeated at another step.
     - ``rx_offset`` at every corner in CI.
   * - 21
     - The binary coarse line changed the strobe's rise minus fall by about
       1.5 ps a stage at ss_wire2x, so the duty moved with the code.
     - Costs sampling margin.
     - Each select bit drives local true and complement copies.
     - ``bench/line/strobe_duty.py`` over nine codes at every corner.

1.5 Changes found by the wire-load and worst-part runs
------------------------------------------------------

The mismatch runs, the worst-part lanes and the gate benches of this release
found the faults below. Entries 22 and 23 changed the design and entry 27
the model, and entry 24 changed the model in part. The others are open and
listed in ``signoff/pending`` with their attempts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 22
     - Gate training from start code 0, 60 or 63 cut its coarse batch at the
       end of the code range and never measured a tap, and a placement past
       code 63 at ff sent the search to a word cycle with one boundary in
       reach. 43 to 79 of 222 sweep runs a corner ended with ``train_fail``.
     - Breaks training from a start code near a range end.
     - ``train_seq`` keeps the first measured tap size, moves a start read
       with no room by a word cycle, and clamps the top batch tap, fine reads
       and placement at the range ends.
     - ``make gate-sweep`` at every corner; the range-end cases of
       ``tests/test_rtl.py``.
   * - 23
     - After the shortest gap between reads (four word cycles), the gate's
       first ramp had not recharged, so at code 63 the next read opened
       14.7 ps (tt) to 29.9 ps (ss_wire2x) early.
     - Costs gate margin at high codes.
     - The stage after the first ramp is a NOR with ``gate_en``, so a rising
       ``gate_en`` starts the second ramp at once.
     - The recovery part of ``bench/dqs_gate_tb.py`` at every corner; the
       model's gate sweep of ``bench/gate_window.py``.
   * - 24
     - The model moved the worst strobe duty toward zero, and it takes a DQS
       part's duty error from its input offset, while the worst-part lanes
       show most of it coming from mismatch inside ``d2c_dqs``: 11.96 ps at
       the spine root for the positive ss part against 5.48 ps predicted.
     - Hides up to 0.17 UI of a worst part's eye width from the model's
       1e-12 margin.
     - The sign is fixed. The duty of mismatched strobe parts is open.
     - ``bench/worst_part.py`` at ss and ff; ``tests/test_model_duty.py``.
   * - 25
     - The binary coarse line of 2-fin devices steps back at carries under
       mismatch (four of four parts, down to −1.42 ps at ss) and steps
       5.21 ps at ss_wire2x.
     - Breaks ``dqs_monotonic`` and ``dqs_step`` on a worst part.
     - Open.
     - ``bench/line/line_mismatch.py`` at every corner.
   * - 26
     - The worst positive part at ss (DQ seed 20, DQS seed 112) samples
       0.094 UI from its eye centre, because its strobe duty error of
       11.96 ps splits the two samplers' eye centres.
     - Breaks ``sample_point`` on a worst part at ss.
     - Open: the duty error of ``d2c_dqs`` under mismatch must be cut, or
       trimmed by training.
     - ``bench/worst_part.py`` at ss.
   * - 27
     - The model times the read gate at its arm node, about 73 ps at ss
       before the enable that passes the strobe, so training places the gate
       that much later than the model believes. With the gate one fine tap
       late at ss it opens 110.9 ps before the first edge at its input.
     - Costs gate margin at the late edge of the window.
     - The opening runs of the model time ``gateb``, and the lane's gate
       check times ``gateb`` with ``gate_open`` kept as a flag. The model and
       the lane agree within 10 ps, and one fine tap late clears 100 ps by
       10.8 ps at ss.
     - ``make gate-step`` at ss and ``make gate-window`` at every corner, at
       commit e70cfed, and again on this release at ss (gate step) and at
       ss and ff (gate window), datasheet 4.3 and 5.4.1.

1.6 Findings of the review of the logic's layout
------------------------------------------------

A review of the plan for the logic's layout, made before any of it was
built, found the faults below. Each entry gives the test or run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 28
     - The benches cost 120 to 136 CPU-minutes at four corners before the
       flow, both circuit faults reran the model bench at four corners, and
       the flow of a logic of this size logs about 84 CPU-minutes, most of
       it detailed routing.
     - Every landing on a 2-core machine is at risk.
     - The circuit faults rerun ``front_budget`` at two corners,
       ``dqs_delay`` simulates a fifth less time, the logic maps to 21.5k
       cells with no tie cells and no multicycle path, and CI runs
       the flow to global routing (failure note
       flow-detailed-route-cost). ``flow_violations`` stays pending with
       the recorded whole flow.
     - ``.ci/run`` prints its CPU-minutes and the flow's share; datasheet
       4.5 and 4.6.
   * - 29
     - The flow's Makefile does not list the design's settings, so a
       changed setting rebuilds nothing and report dates stay fresh.
     - A settings change is signed off on old results.
     - The flow stamps the hash of every input it was built from (the RTL,
       the settings, the constraints and every script under ``flow/``),
       and the flow bench fails its rows when any of them differs or a file
       was added. The bench takes its figures from its own OpenROAD
       sessions on the database, and the layout fault edits only that
       database.
     - ``tests/test_flow.py``; the planted run of datasheet 4.6.
   * - 30
     - Clock groups or a clock-to-clock false path take priority over the
       ``set_max_delay`` on the Gray pointer, so the crossing has no path
       end, and synthesis merges the Gray and binary top bits.
     - ``flow_setup`` and ``flow_hold`` pass with the crossing untimed.
     - No clock groups and no clock-to-clock false path. The bound is set
       into the D pins of the first synchroniser stage, and the flow bench
       fails unless each of the pointer's three bits has one timed end
       under it at both corners.
     - The flow bench at every run; the planted run of datasheet 4.6.
   * - 31
     - The model kept only the later demux's ``q`` edge, so a minimum input
       delay taken from it would let the capture tree's latency grow past
       the earlier demux's edge.
     - ``flow_hold`` passes on a part that stores the next group's bits.
     - The model bench measures the earliest and latest ``q`` edge of both
       demuxes against ``clk_div4`` at the spine root, with the near
       slice's spine skew, and fails at any corner where they leave the
       window of the constraints (205 to 340 ps).
     - The model bench at every corner; ``tests/test_qwindow.py``; the
       planted run of datasheet 4.6.
   * - 32
     - ``.ci/run`` stops on a flow that exits with an error, so no row is
       judged and the run's CPU is never printed.
     - A landing fails outright where only the flow rows should.
     - The flow keeps its status and log without stopping the run, and
       the flow bench fails its rows with the flow's own error when the
       flow did not finish.
     - ``tests/test_flow.py``; the planted run of datasheet 4.6.

1.7 Findings of the review of the wire-load work
------------------------------------------------

A review of the wire-load work and the runs of this release found the faults
below, besides entry 27, whose runs were made again on this release. Each
entry gives the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 33
     - The model's front-end deck searched its operating point from every
       node at 0 V. Newton failed there at every corner and gmin stepping
       rescued it at some corners only, so at ff_slow_passives, inside the
       specification's range, the deck stopped with "Transient op failed"
       and the lane bench could not start.
     - A locked corner there would stop CI.
     - The deck takes a nodeset from a power-up run of the same circuit
       (supplies and ``pd_n`` ramped in 100 ps, 3 ns at a 1 ps step), and
       its operating point converges without stepping at every locked and
       crossed corner (failure note ``crossed-lane-start``). The figures
       at tt are unchanged.
     - The lane bench at the four crossed corners (datasheet 7) and the
       model and lane benches of every CI run.
   * - 34
     - With the flow beside the benches a run took 125 to 165
       CPU-minutes on the same figures, because the machine's speed
       changes with the hour, against 150 for a run on 2 cores.
     - A landing on 2 cores can run out of time.
     - CI ends the flow at global routing (entry 28). The model and lane
       benches measured the same blocks at each corner twice; a deck whose
       text and included files equal one already run was copied from a
       cache keyed by their content (commit 3681239, removed by entry 42). In the
       clean-clone run of commit b243eeb the model bench's block runs took
       10 CPU-s over four corners, against 1,480 in that of commit 3681239
       before the key left out comment lines, every figure was the same,
       and the run took 132.4 CPU-minutes against 174.9, part of which is
       the machine's hour (``dqs_delay``, unchanged, took 572 to 597 CPU-s
       a corner against 681 to 723). Each run writes its CPU, the
       flow's and its wall time to ``build/ci_run.txt``, and the
       datasheet's cost table is generated from that run's bench logs.
     - ``.ci/run`` and datasheet 4.5 at every run.
   * - 35
     - The wake bench read each final value from the end of a 40-bit run,
       3.4 ns after ``pd_n``, while the bias was still moving, so it gave
       1.85 ns at ss_wire2x where the bias takes 2.65 ns to come within
       5 mV of its operating point, and ``rx_af`` at ff takes 3.27 ns.
       ``t_wake`` of 3 ns left 0.35 ns and −0.27 ns against the 1 ns
       required.
     - The first bits after power-down exit can see an unsettled receiver.
     - The bench reads the bias against its operating point and fails when
       a final value still moves in the last 1 ns (failure note
       ``wake-final-value``). ``t_wake`` is 4.5 ns, the slowest step at ff
       and 1 ns. The bench raises ``pd_n`` 1.4 ns after the supplies ramp,
       so its figures include the start-up of the bias core, which a part
       leaving a long power-down does not see. The bias's own tail is open
       (``bias-wake-tail`` in ``signoff/pending``, with three attempts).
     - ``make wake`` at ss_wire2x and ff (datasheet 3.2); the lane of every
       CI run starts its burst ``t_wake`` after ``pd_n``.
   * - 36
     - The datasheet's figures were copied by hand from runs of several
       commits, so a figure could outlive the circuit that made it.
     - A datasheet figure can be stale.
     - ``make datasheet`` writes the datasheet and the README from the
       sign-off run and the records under ``doc/runs``, which
       ``scripts/record.py`` keeps with their command and commit, and fails
       on a missing or unparsed figure. CI generates both again from its
       own run.
     - ``.ci/run``; ``tests/test_datasheet.py``.
   * - 37
     - The front-end deck writes the 16 quiet receivers as one copy with
       ``nfin`` multiplied, but leaves each device's junction areas at one
       copy's, so they carry a sixteenth of their junction capacitance.
     - The model's front end loads its shared bias with quiet receivers
       lighter than the lane's.
     - Every junction area and perimeter of the parallel copy is scaled
       with its fin count (failure note ``model-quiet-receiver-junctions``).
       The model and ``front_budget`` figures moved by under 0.001 mV at
       every corner.
     - ``tests/test_model_front.py``; the model bench at every corner.
   * - 38
     - The release check on the database of the whole flow meets every row,
       but the planted layout fault's ECO leaves that routed database with
       an extracted SPEF that the flow bench cannot read, so the fault
       gives no value there.
     - The layout fault guards only the global-route database of CI.
     - Open (``fault-layout-routed`` in ``signoff/pending``).
     - The release check of commit 5b59b38 with the whole flow's database.

1.8 Findings of the release review
----------------------------------

A review of the release candidate (commit dd144cc) and its clean-clone run
found the faults below. Each entry gives the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 39
     - The release's detailed router took 115 CPU-minutes on 24,120 cells
       after synthesis, so the run could not hold the routed flow at its
       planned cost. A generic map put 63% of the cells in ``train_seq``: a
       32-point pass store of every bit, copies of each bit's coarse edges
       and trained deskew code, and a vote that compared every pair of bits.
     - The routed flow cannot join CI within the run's budget.
     - ``train_seq`` keeps each bit's state once (two deskew edges and four
       flags), takes the strobe's edges as maxima while the results arrive,
       and counts the gate vote per pattern shift (the lower shift on a tie,
       where the old tree kept the lower bit). The FIFO rows, the demux's low
       group and the PRBS checkers' two banks load through the library's
       clock gate, the overrides are held once, and the core takes the
       demux's output register without a second one. 14,355 cells after
       synthesis, 2,780 flip-flops and 7 clock gates, with the same trained
       codes in the logic bench and in all 888 runs of ``make gate-sweep``,
       each 32 word cycles shorter. The router did not follow the cells:
       the whole flow took 7,476 CPU-s against 7,950 for dd144cc beside it
       (failure note ``flow-compact-route-cost``).
     - The flow's synthesis report; ``tests/test_rtl.py`` maps the 7 clock
       gates; ``make logic``, ``make gate-sweep`` (datasheet 3.3) and the
       reset test. The whole flow of this logic beside that of dd144cc in the
       same hour (datasheet 4.6). The routed flow in CI, within the run's
       budget, is not built yet (``flow_violations`` in ``signoff/pending``).
   * - 40
     - The layout fault's downsizing ECO, planted on the database of the
       whole flow, left the wires drawn to the old cells' pins, and the flow
       bench's extraction wrote a SPEF that its timing sessions could not
       read (STA-1670), so the fault gave no value and the release check
       failed its faults. The flow bench's own sessions had no line in the
       run's budget.
     - The layout fault could not be caught on a routed database.
     - On a detailed-routed database the ECO rips up the wires of the nets
       it touched, as an ECO does before its re-route, and the re-route is
       never run. The flow bench counts each such net as unrouted and times
       it on the global route's estimate, never as an ideal wire. On the
       global-route database of CI the fault is as before.
     - ``make layout-fault`` on the whole flow of this RTL (records
       ``flow_whole`` and ``flow_fault_routed``): setup slack from +180.88
       to −51.60 ps at the slow corner and 31 unrouted nets, in 16 CPU-s for
       the fault's build and 58 CPU-s for the bench. The release check on
       commit 336484d with the whole flow's database caught it (README,
       section 2). In CI the fault runs on the global-route database; the
       routed flow in CI is not built (``flow_violations`` in
       ``signoff/pending``).
   * - 41
     - ``pd_ctrl`` counted two word cycles after raising ``pd_n`` before it
       let a read go, although the DRAM answers 16 word cycles after the
       read, far beyond ``t_wake``.
     - The first word after power-down reached the core 3.2 ns late.
     - A read that wakes the byte goes out in the word cycle that raises
       ``pd_n``; the real-number models flag a burst inside ``t_wake`` of
       ``pd_n`` rising.
     - The logic bench's case ``power_down_read_tt``: the read out of
       power-down is issued one cycle after its request, as an awake read
       is, ``pd_n`` rises with the command, and no model assertion fires.
   * - 42
     - The lane bench copied the model bench's block runs from a cache keyed
       by deck text and included files (entry 34). A deck that reads a file
       other than through ``.include``, a fault's copy that shares the cache
       folder, or a parameter that reaches ngspice from the environment
       gives a stale result that no figure shows.
     - The lane's figures no longer stand on its own runs.
     - The cache and its test are removed, and every bench simulates what it
       measures in its own run folder. Within the model bench the bias
       operating point and gate code 0 run once and are passed to the jobs
       that need them. The cost came down at its causes: block runs end once
       their outputs have switched and take longer steps where their figures
       allow, the fine line codes run on coarse tap 0, the offset ramps are
       slow only where a trip can lie, and the path run ends with its burst.
       Each change was run against the unchanged code at the corner where it
       matters most (failure notes ``path-run-cost`` and
       ``dqs_delay-short-schedule`` give the changes that were not taken).
     - No shared run in the tree; datasheet 4.5, the run beside a
       reference run of dd144cc in the same hour.
   * - 43
     - The wake bench ramped the supplies from zero and raised ``pd_n``
       1.4 ns later, while the bias core was still 63 mV from its final
       value at ss_wire2x, so it timed power-up, and ``t_wake`` was raised
       to 4.5 ns.
     - Power-down exit read 5.2 to 5.4 ns where a part leaving
       power-down needs about 3.9 ns.
     - The wake bench's timed case starts from a settled core with ``pd_n``
       low for 5 ns, and power-up from zero supply is a second, untimed
       case. The bias takes the third recorded attempt of
       ``bias-wake-tail`` (core loop gain 0.39, a 100 µA ``vbp`` branch),
       which settles in 0.72 ns at ss_wire2x and 0.39 ns at ff. ``t_wake``
       is 3 ns again. The lane powers up with ``pd_n`` low, raises it at
       2.5 ns once the core has settled, which the deck checks, and starts
       its burst ``t_wake`` later (failure note ``wake-power-up-timed``).
     - ``make wake`` at ss_wire2x and ff (datasheet 3.2);
       ``lane.pd_exit_ns`` of every CI run.
   * - 44
     - The README generator replaced every double backtick by a single one,
       which turned the fence around the block diagram into two backticks.
     - The README's diagram rendered as running text.
     - The generator keeps fenced blocks as written, and fails on a fence
       that is not closed.
     - ``tests/test_datasheet.py``.

1.9 Later findings
------------------

A run of the strobe line at fast devices, hot and at the high supply, found
the fault below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 45
     - At ff_hot_high the strobe delay at the far slice stepped back at
       every carry, because the ``clkbuf`` delay followed the fine load.
     - Reversals of up to 0.27 ps.
     - A restoring inverter pair in ``dly_fine``.
     - ``dqs_far_monotonic``; crossed ``dqs_delay``.
