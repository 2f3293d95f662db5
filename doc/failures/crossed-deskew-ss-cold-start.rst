Deskew delay deck does not start at ss_cold
===========================================

At ss_cold (ss models, 0.665 V, 0 C) the delay deck of the deskew bench stopped at its first
picosecond with "Timestep too small" at the supply branch of the code 15 instance. Its operating
point had converged only by source stepping, after singular-matrix warnings at the inner drain nodes
of the MOS-capacitor loads (``NLA11``, ``NCB8``), which carry almost no leakage at cold ss. The same
deck with the default solver in place of KLU passed gmin stepping and then stopped at 1.2 ps at the
same branch. The code 15 instance alone, in its own deck at ss_cold, ran to the end, so the cell
itself does switch. The deck of sixteen instances sharing one matrix is what fails, and the bench
reports no figure at this corner.

The fix belongs to the bench: start the delay run from an operating point that converges for the
whole deck (for example one instance a deck, or a transient started with ``uic`` and a settling
period ahead of the first measured edge). Until then the deskew has no measured figure at ss_cold.
