Wake bench read crosstalk as settling
=====================================

The first wake run at ss_wire2x gave an rx_af settling of 8.9 ns, although the output was within
2 mV of its final value 1.5 ns after pd_n rose. The aggressors carried PRBS7 through the wake, and
their far-end crosstalk moved the victim pad by up to 25 mV, which the saturated rx_af output followed
by more than the 5 mV bound. The wake bench now holds both aggressors low, and the same run gives
1.84 ns.
