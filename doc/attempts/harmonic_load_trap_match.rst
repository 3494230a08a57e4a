Harmonic loads, attempt 3: a trap after the series coil, and a second series resonator
======================================================================================

Rows load_z2 and load_z3, as in attempt 1.

Two further placements were run on the same fitted model of the first
circuit's output network: a parallel trap after the match's series coil,
and a second series resonator at the drain beside L2-C2. Neither did
better than attempts 1 and 2 at the worst corner and frequency (fast_cold,
2.1 GHz), where the 2f0 low and 3f0 high regions of the band's two ends
overlap within the MIM corners' spread.
