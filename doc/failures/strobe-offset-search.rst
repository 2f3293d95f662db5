Strobe offset search deck costs as much as it saves
===================================================

The strobe receiver's trips lie anywhere within 36 mV of the 40 mV ends of its ramp, so a window of
fixed place cannot hold them. The first attempt ran a search deck before each part, a fast ramp of
DQS_t - DQS_c (100 to 300 mV/ns, beyond the span so that a late trip still falls on the ramp), and then
a second deck slow at 20 mV/ns only across a window about each trip that the search found. It was
tried on strobe seeds 101 to 146 (every fifth, with 112, 122, 127 and 128) at ss and ff, on top of
ba1e36e, and was not kept.

The search trip comes a delay after the input passes the slow trip, 70 to 100 ps at ss and 33 to 53 ps
at ff. Even with the delay learned from the earlier parts of a group, its spread times the search slope
widened every window by 3 to 9 mV, on top of the 8 mV of slow ramp that d2c_dqs needs ahead of a trip
to settle to the slow ramp's lag. The search itself cost 0.4 to 0.5 CPU-s a part, because a fast ramp
through a keeper flip takes many iterations a step, and a 20 ps maximum step stopped at the flip on
every one of 14 parts at ff, so the search had to run at 15 ps or less. Search and window together
took about 1.0 CPU-s a part at ss against about 1.4 for the whole ramp, a cut of about a quarter.

The strobe ramp now runs in one deck on a warped time instead (``jardq.mismatch.warp_lines``):
an integrator node runs 20 times faster than real time, except from a bound to the
part's trip, and the swept input is the unchanged ramp read on that node. The bounds are the trips of
the earlier parts of the group less 3 mV and the 8 mV lead, and a trip that falls short of its lead is
run again from the default bounds of -13 and +13 mV. A first version sped up as soon as the output
passed 0.3 V, and read the hysteresis up to 1.5 mV wide at ss and 2.3 mV at ff, because the first point
past the flip, up to 10 ps later, already lay on the fast ramp. The output copy that switches the rate
is now filtered with 30 ps.
