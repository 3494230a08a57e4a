* ==============================================================================
* output_network.spice  Harmonic-tuned load, match and decoupling
* ==============================================================================

.subckt output_network D RFOUT VDD_PA VSS

* drain feed, parallel resonance with Cds at 2f0
xld   VDD_PA D      coil l=2.34n                                           $ resonates 0.47 pF at 4.8 GHz
xcbp  VDD_PA VSS    sky130_fd_pr__cap_mim_m3_1 w=30    l=30    m=22        $ 40 pF bypass

* series resonance at 2f0
xl2   D      N2     coil l=3.34n
xc2   N2     VSS    sky130_fd_pr__cap_mim_m3_1 w=12.7  l=12.7              $ 0.33 pF, 0.7 Cds

* match to 50 ohm, series coil first
* The drain sees about 38 ohm at 2.4 GHz. This load line gives up a little
* output power for drain efficiency.
xls   D      M      coil l=2.0n
xcp   M      VSS    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03             $ 0.25 pF
xcb   M      RFOUT  sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35             $ 1.3 pF, DC block and match

* supply-lead damping
* The 1 nH package lead rings against the bypass. 2 ohm in series with
* 100 pF sits near the lead's characteristic impedance.
xrdmp VDD_PA NDMP   VSS  sky130_fd_pr__res_high_po  w=50 l=0.5 m=6        $ 2 ohm
xcdmp NDMP   VSS    sky130_fd_pr__cap_mim_m3_1 w=30    l=30    m=55        $ 100 pF
.ends output_network
