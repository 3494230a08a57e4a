* ==============================================================================
* output_network.spice  Harmonic-tuned load, match and decoupling
* ==============================================================================

.subckt output_network D RFOUT VDD_PA VSS

* drain feed, parallel resonance with Cds at 2f0
xld   VDD_PA D  coil l=2.34n
xcbp  VDD_PA VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* series resonance at 2f0, C2 = 0.7 Cds
xl2   D N2      coil l=3.34n
xc2   N2 VSS    sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7

* match to 50 ohm, series coil first
xls   D M       coil l=2.23n
xcp   M VSS     sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb   M RFOUT   sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9

* supply-lead damping
* The 1 nH package lead rings against the bypass; 2 ohm in series with
* 100 pF sits near the lead's characteristic impedance.
xrdmp VDD_PA NDMP VSS sky130_fd_pr__res_high_po w=50 l=0.5 m=6
xcdmp NDMP VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
.ends output_network
