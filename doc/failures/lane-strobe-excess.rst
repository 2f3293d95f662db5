Strobe path far longer than the data path
=========================================

The first lane probes at tt with every leaf in transistors put the rising clock edge at the end of
bit 0 at code 16 and moved the eye centre by only 0.05 ps a code between codes 16 and 80, because
the edge had slipped to the next bit. The strobe path (gate, line insertion with its four-level tap
mux, clkbuf and spine) was about 110 ps longer than the data path, against the 40 ps that the plan
estimated, so no code reached the centre of the bit that the edge must sample. Nine fixed inverter
pairs of the deskew cell's own size were added after its switched loads (about 95 ps at tt), and the
probes, before they counted the sampler aperture, chose code 63 at tt, 51 at ss and 73 at ff, in
the middle of the line.
