* ==============================================================================
* interstage.spice  High-pass L match from driver to power-stage gate
* ==============================================================================

.subckt interstage DRV G VDRV VSS

* driver drain feed
* The feed is larger than the one that resonates DRV in band. It lowers the
* DRV swing at the fast corner, where the driver has gain to spare.
xlf   VDRV DRV  coil l=10n                                                 $ driver output and xcd, tuned below band
xcd   DRV  VSS  sky130_fd_pr__cap_mim_m3_1 w=22   l=22                     $ 0.98 pF, lowers the 2f0 swing at DRV

* series C, shunt L at the gate
* xlg over-resonates the gate capacitance so that xcs brings the gate's
* 150 ohm down to the driver's load line. Both are kept small for the loss.
xcs   DRV  G    sky130_fd_pr__cap_mim_m3_1 w=30   l=30                     $ 1.82 pF, also the DC block
xlg   G    NB   coil l=2.4n
xcgb  NB   VSS  sky130_fd_pr__cap_mim_m3_1 w=35   l=35   m=4               $ 9.9 pF, AC ground for xlg
.ends interstage
