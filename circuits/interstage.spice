* ==============================================================================
* interstage.spice  High-pass L match from the driver to the power-stage gate
* ==============================================================================

.subckt interstage DRV G VDRV VSS

* driver drain feed
xlf   VDRV DRV  coil l=6n                                                  $ resonates the driver output

* series C, shunt L at the gate
xcs   DRV  G    sky130_fd_pr__cap_mim_m3_1 w=25 l=25                       $ 1.27 pF, also the DC block
xlg   G    NB   coil l=2.06n                                               $ over-resonates the gate capacitance
xcgb  NB   VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=4                   $ 9.9 pF, AC ground for xlg
.ends interstage
