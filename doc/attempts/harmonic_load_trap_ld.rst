Harmonic loads, attempt 2: a trap in series with Ld
===================================================

Rows load_z2 and load_z3, as in attempt 1.

A parallel trap tuned near 3f0 was placed in series with the drain feed
Ld, on the same fitted model of the first circuit's output network. It
reached abs(Z3) of 60 ohm only where abs(Z2) rose to 23 to 26 ohm, because
the trap's reactance at 2f0 detunes the parallel resonance of Ld with the
drain capacitance. No point met both rows at every corner.
