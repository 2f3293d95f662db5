Bias current spread under mismatch
===================================

The first beta multiplier ran in weak inversion with 2-fin mirrors and an 8:2 pair. Over 50 seeds at
tt its core current had a spread of 31 % (2.6 to 9.6 uA), and DQS seed 108 of the offset run held the
core at 1.5 uA, so vbp sat at 0.45 V and the receiver outputs lay near ground with no d2c crossing.
A threshold shift of a few millivolts is a large part of the 46 mV across the beta resistor and moves
a weak-inversion mirror exponentially. The core now uses a 32:256 pair (70 mV) and 100 mV of resistor
degeneration on every mirror, which brings the spread to 7.7 % over the same 50 seeds.
