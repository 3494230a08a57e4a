* ==============================================================================
* driver.spice  Resistive-feedback common-source driver
* ==============================================================================

.subckt driver RFIN DRV VDRV VBD VDD VSS

* input match and gate bias
* The series coil cancels the gate capacitance, which left the input near
* 64 - j62 ohm at tt and cost 1.2 to 1.8 dB of mismatch at the slow corners.
xcin  RFIN NI       sky130_fd_pr__cap_mim_m3_1 w=35   l=35   m=4                                $ 9.9 pF DC block
xlin  NI   NG       coil l=4n                                                                   $ resonates the gate at 2.4 GHz
xrb   VBD  NG   VSS sky130_fd_pr__res_high_po  w=1    l=15                                      $ 5.3 kohm

* shunt feedback
* Rf trades gain for reverse isolation. A higher Rf swings the gate harder
* but lowers Rollett K near 2 GHz at fast_cold, so it rises only together
* with the driver's idle current, which raises K.
xrf   DRV  NF   VSS sky130_fd_pr__res_high_po  w=2.85 l=2.9                                     $ 474 ohm
xcf   NF   NG       sky130_fd_pr__cap_mim_m3_1 w=35   l=35   m=2                                $ 4.9 pF DC block

* driver device
xm1   DRV  NG VSS VSS sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45 as=1.45 pd=0.58 ps=0.58 m=100 $ 500 um, about 16 mA idle at tt

* dropped drain supply
* With the feed coil's resistance the drop sets the drain near 0.75 to 0.9 V
* at full drive at tt and slow_hot and 0.95 to 1.0 V at fast_cold. The swing
* reaches the knee at every corner, so the peak Vds follows that DC level. A
* larger drop starves slow_hot, a smaller one lifts the peak Vds at fast_cold.
xrd   VDD  VDRV VSS sky130_fd_pr__res_high_po  w=11   l=0.5  m=3                                $ 17.7 ohm
xcd   VDRV VSS      sky130_fd_pr__cap_mim_m3_1 w=30   l=30   m=6                                $ 10.9 pF bypass

* wire estimates
cwd   DRV  VSS 40f
cwg   NG   VSS 30f
.ends driver
