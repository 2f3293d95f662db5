Detailed routing of the logic costs more than a whole run
=========================================================

``jardq_ctrl`` re-timed (commit 63d1436) goes through synthesis, floorplan, placement, the clock
tree and global routing of the stock ASAP7 flow in about 15 CPU-minutes, with every path of both
clocks met at the slow and fast corners on the global route's wire estimate. The detailed router then
spends 42 to 64 CPU-minutes on its first pass alone and leaves 4,100 to 8,300 design-rule markers for
the passes after it, and the whole router took 124.5 CPU-minutes in the one complete run. A whole run
of the project without the flow took 115 to 161 CPU-minutes on this machine in earlier recorded runs, against the 150 that a run on two
cores can afford, so no setting tried brings a routed layout into CI.

The table gives the first pass of the detailed router in each recorded attempt. Every run used 4
threads on the same RTL and constraints, in its own work folder.

============================================================  ==========  ========  ==============
Settings                                                      First pass  Markers   RTL commit
============================================================  ==========  ========  ==============
utilisation 45 %, density 0.65, no routability placement      63.5 min    8,310     63d1436
utilisation 30 %, density 0.40, routability placement         51.6 min    4,972     63d1436
as above, router's via generation off                         same pace   (stopped) 63d1436
utilisation 45 %, density 0.65, M2 held back 60 % in GRT      41.6 min    4,431     a395b3e
============================================================  ==========  ========  ==============

Each run is named by its settings and the commit of its RTL and constraints. The first three ran in
flow folders of their own that the project does not keep.

A site of padding between cells was already in every run of the table. Without it the router's pin
access alone cost 1,251 CPU-s in global routing and 1,604 CPU-s in detailed routing, against about
60 and 55 with it. The last settings of the table are those of the release. Their whole flow at
commit a395b3e (``make flow``, run folder ``build/flow``) finished with no marker, in the passes
below. It shared the machine with a clean-clone run of the project, so its CPU is high by up to a
third.

======  ===========  ==============
Pass    CPU          Markers left
======  ===========  ==============
0       41.7 min     4,131
1       56.1 min     374
2       17.8 min     200
3       5.8 min      8
4       0.2 min      0
======  ===========  ==============

The global router saw M2 at 32 to 58 % of its capacity in these runs, with no overflow, so the
markers come from pin access and the end-of-line rules of M2 inside the cell rows (2,559 to 3,903
of them are M2 end-of-line keep-outs), not from a lack of tracks. Lower density cut the markers by
40 % but the first pass by only a fifth, because that pass routes every net whatever its
neighbourhood.

Fix
---

CI runs the flow to global routing (``make flow FLOW_LAST=grt``), and the flow bench judges the
placement and the setup and hold slack of both corners on that database, with the global route's
wires. The design-rule count needs the detailed route, which ``make flow`` runs for a designer, so
``flow_violations`` stays in ``signoff/pending`` with the figure of the recorded whole flow. A
smaller logic alone will not close the gap, because the first pass would have to fall to about a
quarter.
