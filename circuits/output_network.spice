* ==============================================================================
* output_network.spice  Harmonic-tuned load, match and decoupling
* ==============================================================================

.subckt output_network D RFOUT VDD_PA VSS

* drain feed, parallel resonance with Cds at 2f0
* Ld sits above the 1.8 nH that resonates the extracted drain (0.61 pF at
* tt in the carrier's fixture) at 2f0, which moves the load at 2.1 GHz
* toward the centre's. Each
* 0.1 nH more lowers Rollett K near 1.8 GHz at slow_cold by about 0.03 with
* a coil of Q 10 at every frequency.
xld   VDD_PA D      coil l=2.5n
* The bypass keeps the feed coil's f0 current out of the damping resistor.
* Each 10 pF less costs about 0.25 point of PAE at 2.1 GHz and raises
* Rollett K near 1.8 GHz at slow_cold by about 0.03 with the same coil.
xcbp  VDD_PA VSS    sky130_fd_pr__cap_mim_m3_1 w=29.39 l=29.39 m=24 mult=24       $ 42 pF bypass

* series resonance at 2f0
xl2   D      N2     coil l=1.85n
xc2   N2     VSS    sky130_fd_pr__cap_mim_m3_1 w=17.07 l=17.07             $ 0.59 pF, 1.03 Cds at tt

* match to 50 ohm, series coil first
* The series L-C at the output replaces a plain DC block. Its reactance falls
* with frequency and cancels most of the tank's susceptance slope, so the
* drain sees 42.1 to 42.6 ohm at the rated drive from 2.1 to 2.7 GHz (tt),
* and abs(gamma) stays within 0.181 at tt.
xls   D      M      coil l=0.7n
xcp   M      VSS    sky130_fd_pr__cap_mim_m3_1 w=11.64 l=11.64             $ 0.28 pF
xcb   M      NB     sky130_fd_pr__cap_mim_m3_1 w=27.2  l=27.2              $ 1.5 pF, DC block
xlb   NB     RFOUT  coil l=2.05n

* supply-lead damping
* The 1 nH package lead rings against the bypass. 2 ohm in series with
* 100 pF sits near the lead's characteristic impedance.
xrdmp VDD_PA NDMP   VSS  sky130_fd_pr__res_generic_nd w=126 l=2.1        $ 2 ohm, 120 ohm a square
xcdmp NDMP   VSS    sky130_fd_pr__cap_mim_m3_1 w=30    l=30    m=55 mult=55       $ 100 pF
.ends output_network
