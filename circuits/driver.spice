* ==============================================================================
* driver.spice  Resistive-feedback common-source driver
* ==============================================================================

.subckt driver RFIN DRV VDRV VBD VDD VSS

* input coupling and gate bias
xcin  RFIN NG       sky130_fd_pr__cap_mim_m3_1 w=35   l=35   m=4                               $ 9.9 pF, 7 ohm at 2.4 GHz
xrb   VBD  NG   VSS sky130_fd_pr__res_high_po  w=1    l=15                                     $ 5.3 kohm

* shunt feedback
* Rf trades gain for reverse isolation. Above about 400 ohm the gate swings
* harder, but Rollett K drops below 1 near 2.2 GHz at fast_cold.
xrf   DRV  NF   VSS sky130_fd_pr__res_high_po  w=2.85 l=2.3                                    $ 405 ohm
xcf   NF   NG       sky130_fd_pr__cap_mim_m3_1 w=35   l=35   m=2                               $ 4.9 pF DC block

* driver device
xm1   DRV  NG VSS VSS sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45 as=1.45 pd=0.58 ps=0.58 m=60 $ 300 um, about 20 mA DC at full drive

* dropped drain supply
* The drop grows with the class-AB current, so the drain sits near 1.5 V idle
* and near 1.1 V at full drive. The low drain lets the knee, not the load,
* limit the swing at fast corners, where the peak must stay below 2.2 V.
xrd   VDD  VDRV VSS sky130_fd_pr__res_high_po  w=5.73 l=0.5  m=3                               $ 33 ohm
xcd   VDRV VSS      sky130_fd_pr__cap_mim_m3_1 w=30   l=30   m=6                               $ 10.9 pF bypass

* wire estimates
cwd   DRV  VSS 40f
cwg   NG   VSS 30f
.ends driver
