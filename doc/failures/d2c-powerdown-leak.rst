d2c draws current in power-down
================================

With xn held at vdd in power-down, each d2c drew 36 uA at tt (front_tb, receiver_pd_power_uw of
25 uW with the quiet receivers at 578 uA). The input PMOS on xn conducts backwards because its gate
sits at 0 V, so current ran from xn through the tail and the other input devices into the mirror
diodes. Both mirror outputs are now clamped low, headers cut the first inverters, and small devices
hold yp high and yn low, so outp is low and outn high with no static path.
