Sampler clock to q through a NAND latch
=======================================

The first sampler drove a cross-coupled NAND latch straight from the StrongARM outputs. Its clock to q
was 18.7 ps when q rose but 34.6 ps when q fell at tt (46.4 ps at ss), against the 30 ps limit,
because a falling q waits for qb to rise through the other NAND first. The latch was replaced by
push-pull output stages, in which each StrongARM output pulls one of q and qb up directly and the other
down through one inverter, with a 1-fin keeper pair holding the state. The same scratch transient (1 fF
on q, CMOS inputs, clock from two inverters) then gave 20.3 ps at tt, 26.8 ps at ss and 16.2 ps at ff.
