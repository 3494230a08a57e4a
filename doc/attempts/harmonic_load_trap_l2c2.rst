Harmonic loads, attempt 1: a trap in the L2-C2 branch
=====================================================

Rows load_z2 (abs(Z2) at most 14 ohm) and load_z3 (abs(Z3) at least
60 ohm), intrinsic drain plane, 2.1 to 2.7 GHz, every corner.

A parallel trap was placed in series with the L2-C2 branch to raise the
branch's impedance near 3f0 while keeping its series resonance at 2f0.
It was run on a fitted model of the output network of the first circuit,
which matched the network testbench on all twelve points (four corners,
three frequencies). The best point gave abs(Z2) of 20 ohm with abs(Z3) of
34 ohm at the worst corner and frequency, missing both rows. The MIM
corners move every MIM resonance by about 6% while the coils do not, and a
resonance of Q 10 is about 10% wide, so the trap cannot follow the 2f0
region of the 2.7 GHz carrier and the 3f0 region of the 2.1 GHz carrier,
which lie 17% apart.
