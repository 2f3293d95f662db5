Bias disturbed by its own output switches
==========================================

When pd_n rose, the drain of the 320-fin vbp mirror device jumped by about 0.3 V and coupled through
its gate-drain capacitance into the core gate node. The core current rose 45 % and took about 3 ns to
recover, so at tt the front_tb run gave a bias settling of 3.3 ns and an rx_af settling of 5.0 ns.
Decoupling capacitors of 200 fF on the core nodes held them still but left the start-up unfinished
after 20 ns (35 of 87 uA). The switched mirrors now hang from two always-on buffer branches with
degenerated diodes (vni and vpi), which absorb the step in a few tens of picoseconds and leave the
core alone.
