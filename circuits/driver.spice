* ==============================================================================
* driver.spice  Resistive-feedback common-source driver
* ==============================================================================
* Junction areas and perimeters are those of the kit's generator for groups of
* 20 fingers with the drain inside: per finger 0.825 um2 and 5.33 um of drain,
* 0.8975 um2 and 5.86 um of source.

.subckt driver IN DRV VDRV VBD VDD VSS

* gate bias
xrb   VBD  IN   VSS sky130_fd_pr__res_high_po_0p69 l=10.1                          $ 5.3 kohm

* shunt feedback
* Rf trades gain for reverse isolation. A higher Rf swings the gate harder
* but lowers Rollett K near 2 GHz at fast_cold, so it rises only together
* with the driver's idle current, which raises K.
xrf   DRV  NF   VSS sky130_fd_pr__res_high_po_2p85 l=2.9                           $ 474 ohm
xcf   NF   IN       sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 mult=4                $ 5 pF DC block

* driver device
xm1   DRV  IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.8975 pd=5.33 ps=5.86 m=100 mult=100   $ 500 um

* bias replica, 1:100
xmr   VBD  VBD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58                 $ one finger inside the array

* dummies at the ends of each group
xdum  VSS  VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* dropped drain supply
* The drop sets the drain near 0.9 V at full drive at tt, 0.7 V at slow_hot
* and 0.95 to 1.1 V at fast_cold. The swing reaches the knee at every corner,
* so the peak Vds follows that DC level and the supply. A larger drop starves
* slow_hot, a smaller one lifts the peak Vds at fast_cold.
xrd1  VDD  VDRV VSS sky130_fd_pr__res_high_po_5p73 l=0.5                           $ 101 ohm, two in parallel
xrd2  VDD  VDRV VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xcd   VDRV VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6                $ 10.8 pF bypass

* wire estimates
cwd   DRV  VSS 40f
cwg   IN   VSS 30f
.ends driver
