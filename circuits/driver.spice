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
* Rf trades gain for reverse isolation. Above about 400 ohm the gate swings
* harder, but Rollett K drops below 1 near 2.2 GHz at fast_cold.
xrf   DRV  NF   VSS sky130_fd_pr__res_high_po  w=2.85 l=2.3                                     $ 405 ohm
xcf   NF   NG       sky130_fd_pr__cap_mim_m3_1 w=35   l=35   m=2                                $ 4.9 pF DC block

* driver device
xm1   DRV  NG VSS VSS sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45 as=1.45 pd=0.58 ps=0.58 m=100 $ 500 um, 8 mA idle, class AB

* dropped drain supply
* The drop sets the drain near 1.0 to 1.1 V at full drive, so the knee rather
* than the load limits the swing. A larger drop starves the slow corners, a
* smaller one lifts the peak Vds at fast_cold above 2.2 V.
xrd   VDD  VDRV VSS sky130_fd_pr__res_high_po  w=11   l=0.5  m=3                                $ 17.7 ohm
xcd   VDRV VSS      sky130_fd_pr__cap_mim_m3_1 w=30   l=30   m=6                                $ 10.9 pF bypass

* wire estimates
cwd   DRV  VSS 40f
cwg   NG   VSS 30f
.ends driver
