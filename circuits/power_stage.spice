* ==============================================================================
* power_stage.spice  Common-source power device on g5v0d10v5
* ==============================================================================
* Junction areas and perimeters are those of the kit's generator for groups of
* 20 fingers with the drain inside: per finger 1.45 um2 and 10.29 um of drain,
* 1.595 um2 and 11.32 um of source.

.subckt power_stage G D VG VSS

* gate bias and stopper
* The stopper damps the gate loop. Below about 8 ohm Rollett K falls under 1
* near 2.2 GHz at fast_cold, and it keeps the gate conductance positive from
* 5 to 8 GHz, where the drain network is inductive and Cgd feeds back.
* Rg holds the device's own negative conductance near 1.3 to 1.5 GHz. With the
* skin-effect coils the drain network loses less there than with a flat-Q
* coil, and 354 ohm left the gate conductance at -1.1 mS and K at 0.84 at
* fast_cold. The drawn gate keeps 42 fF to the drain. With a coil of Q 10 at
* every frequency the gate conductance at fast_cold is 0.25 mS at 201 ohm and
* -0.24 mS at 220 ohm, and 17 stopper units leave 0.01 mS.
* The drawn gate adds 2.1 ohm (80 fingers strapped at both ends, half of it
* in the poly contacts), so the resistor is that much below the stopper's
* total of 8.7 ohm.
xrg   VG  GI VSS sky130_fd_pr__res_high_po_2p85 l=0.51                                               $ 201 ohm
* ngspice drops m on the kit's fixed-width resistor cells, so the 15 units of
* 98.5 ohm are written out one by one (6.6 ohm). 0.51 um is the shortest body
* that the generator draws within the poly rules.
xrs1  G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs2  G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs3  G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs4  G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs5  G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs6  G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs7  G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs8  G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs9  G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs10 G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs11 G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs12 G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs13 G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs14 G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs15 G   GI VSS sky130_fd_pr__res_high_po_5p73 l=0.51

* power device, four groups of 20 fingers
xm    D   GI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.595 pd=10.29 ps=11.32 m=80 mult=80

* bias replica, 1:40
* Two fingers sharing one drain, drawn in the middle of the array so that the
* idle current follows the power device across the die.
xmr   VG  VG  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=2.9   pd=10.29 ps=20.58 m=2 mult=2

* dummies at the array ends and beside the replica
xdum  VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9  as=2.9   pd=20.58 ps=20.58 m=4 mult=4
.ends power_stage
