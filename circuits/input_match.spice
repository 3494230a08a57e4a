* ==============================================================================
* input_match.spice  DC block and gate coil ahead of the driver
* ==============================================================================

.subckt input_match RFIN IN VSS

* The series coil cancels the driver's gate capacitance, which left the input
* near 64 - j62 ohm at tt and cost 1.2 to 1.8 dB of mismatch at the slow
* corners. It is above the 4 nH that resonates the gate at 2.4 GHz: each
* 0.4 nH more raises Rollett K near 1.8 GHz by about 0.025 with a coil of
* Q 10 at every frequency, for about 0.15 point of PAE at 2.7 GHz.
xcin  RFIN NI   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 mult=5        $ 9 pF DC block
xlin  NI   IN   coil l=5.2n                                             $ series coil
.ends input_match
