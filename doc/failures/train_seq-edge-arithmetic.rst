Training arithmetic deeper than a word cycle
============================================

``train_seq`` computed each of its training results in the cycle after the sweep that fed it. The
latest coarse and fine strobe edges were maxima over the 16 bits, written as loops that synthesis
turns into chains of 16 compare-and-select stages behind each bit's own edge search. The gate
placement took the boundary edges, a 13-bit product and the final code with its range checks in one
cycle, and the vote on a gate read's late count scanned the 16 bits in a chain.

A Yosys mapping of ``jardq_ctrl`` onto the LVT cells of the slow Liberty corner, timed in OpenSTA
under the flow's constraints with ideal clocks and without buffering, gave these worst paths of the
word clock at 1600 ps (commit 65aa2ad):

==============================================  ==========
Path                                            Slack (ps)
==============================================  ==========
``coarse_left_q`` to ``edge_left_q``            −2167
``coarse_right_q`` to ``edge_right_q``          −2001
``r2_votes_q`` to ``late_q``                    −1465
``pass_q`` to ``coarse_left_q``                 −1187
``boundary_q`` to the sweep registers           −624
==============================================  ==========

Other paths in that list were high-fanout nets that the flow buffers (the FIFO's write enables and
read select, the reset), so only these five groups were logic depth.

Fix
---

The vote became a tree of pairs that keeps the lower bit on a tie, which picks the same shift as the
scan from bit 0. The gate placement registers the boundary edges and the distance back from them in
two added steps, so the product is out of the decision's path. The edge and deskew arithmetic now
takes one bit a word cycle: a scan of the 16 bits keeps the latest edges as running maxima and
writes each bit's coarse edges and deskew code, and the step decides in one more cycle from the
registered results. One copy of the arithmetic replaces sixteen, and ``jardq_ctrl`` maps to 21.5k
cells instead of 25.5k. The word-clock registers reset synchronously, because that clock runs during
reset, so no tie cell is needed for the set pin of the kit's only asynchronous-reset flip-flop.

The same mapping and timing at commit 63d1436 leaves no logic path of ``train_seq`` over 1600 ps
once its fanout nets are set aside. Every code trained in the 18 cases of the logic bench is the
same as before, a training from cold takes 49 cycles more (808 at tt), and the reset test finds no
unknown output. The routed figures are in the datasheet.
