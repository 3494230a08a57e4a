* ==============================================================================
* power_stage.spice  Common-source power device on g5v0d10v5
* ==============================================================================

.subckt power_stage G D VG VSS

* gate bias and stopper
* The stopper damps the gate loop. Below about 8 ohm Rollett K falls under 1
* near 2.2 GHz at fast_cold, and it keeps the gate conductance positive from
* 5 to 8 GHz, where the drain network is inductive and Cgd feeds back.
* Rg holds the device's own negative conductance near 1.5 GHz.
* The stopper's value is mostly contact resistance at this width.
xrg   VG  GI VSS sky130_fd_pr__res_high_po w=2.85 l=1.85                                     $ 354 ohm
xrs   G   GI VSS sky130_fd_pr__res_high_po w=60   l=0.3                                      $ 8.7 ohm

* power device, four groups of 20 fingers
xm1   D   GI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=3.9 as=3.9 pd=0.78 ps=0.78 m=20
xm2   D   GI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=3.9 as=3.9 pd=0.78 ps=0.78 m=20
xm3   D   GI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=3.9 as=3.9 pd=0.78 ps=0.78 m=20
xm4   D   GI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=3.9 as=3.9 pd=0.78 ps=0.78 m=20

* wire estimates
cwd   D   VSS 40f
cwg   GI  VSS 30f
.ends power_stage
