* =============================================================================
* dram.spice : DRAM read driver of the benches
* =============================================================================

* The pull-up and pull-down of the N-over-N driver are folded into one Norton
* source of 0.5*d V behind 40 ohm; en scales its conductance, so en = 0 is
* high impedance. d and en are control voltages from 0 to 1 against vss.
.subckt dram_pin d en pad vss vhigh=0.5 rout=40 cpad=150f
Bdrive vss pad i = v(en, vss) * (vhigh * v(d, vss) - v(pad, vss)) / rout
Cpad   pad vss {cpad}
.ends dram_pin
