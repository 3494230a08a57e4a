* ==============================================================================
* driver.spice  Resistive-feedback common-source driver
* ==============================================================================

.subckt driver RFIN DRV VDRV VBD VDD VSS

* input coupling and gate bias
xcin  RFIN NG     sky130_fd_pr__cap_mim_m3_1 w=35   l=35  m=4                                 $ 9.9 pF, 7 ohm at 2.4 GHz
xrb   VBD  NG VSS sky130_fd_pr__res_high_po  w=1    l=15                                      $ 5.3 kohm, far above the input

* shunt feedback for the 50 ohm input
xrf   DRV  NF VSS sky130_fd_pr__res_high_po  w=2.85 l=1.4                                     $ 300 ohm, sets the input match
xcf   NF   NG     sky130_fd_pr__cap_mim_m3_1 w=35   l=35  m=2                                 $ 4.9 pF DC block

* driver device
xm1   DRV  NG VSS VSS sky130_fd_pr__nfet_01v8 w=5   l=0.15 ad=1.45 as=1.45 pd=0.58 ps=0.58 m=36 $ 180 um, class AB from VBD

* dropped drain supply
xrd   VDD  VDRV VSS sky130_fd_pr__res_high_po w=5.73 l=0.5  m=3                               $ 33 ohm, drain near 1.2 V at full drive
xcd   VDRV VSS      sky130_fd_pr__cap_mim_m3_1 w=30  l=30   m=6                               $ 10.9 pF bypass

* wire estimates
cwd   DRV  VSS 30f
cwg   NG   VSS 20f
.ends driver
