Phase slaves on the master nodes failed at ss_wire2x
====================================================

A version of demux4 that registered div2 and div4 in separate master and slave latches, each slave
reading its master node through a pass gate, and decoded the phase in the window gate, read correct
groups at tt with divider pin loads equal to the earlier cell. At ss_wire2x the div2 phase slave never
toggled and 36 bits of 128 failed, with the window gate driven from the slave node or through an
inverter alike. The cause was not isolated in the time given. The cell keeps a decode gate between the
masters and a single phase slave, which passed at tt, ff and ss_wire2x. It was shown by the demux4
bench at tt and ss_wire2x.
