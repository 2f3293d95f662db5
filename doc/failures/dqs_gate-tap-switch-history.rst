Gate tap delay set by the history of its switched capacitors
============================================================

With both tap ramps charged and discharged through resistors, the capacitors behind the NMOS
switches reached only vdd less a threshold while their ramp was high, and crept on towards vdd in
subthreshold. A ramp that fell from high therefore saw less load than one that rose, and by an
amount that depends on how long it had been high. In a tt sweep that started with the capacitors
empty and gate_en rising 0.5 ns later, arm rose 901 ps and fell 2547 ps after gate_en at code 63,
and the rise would have grown with the idle time before each read. Each ramp now rises through its resistor and falls
through a strong NMOS, so the code capacitors only ever charge from 0 V, where the switches
conduct fully, and each edge of gate_en is delayed by exactly one ramp.
