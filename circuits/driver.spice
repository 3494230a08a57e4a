* ==============================================================================
* driver.spice  Resistive-feedback common-source driver
* ==============================================================================
* Junction areas and perimeters are those of the kit's generator. A group has
* its drains inside and a source at each end, and its strips are shared out
* over its fingers, each strip counted as w by its width with the gate edges
* in the perimeter. At l=0.15 the gate pitch is stretched to 0.48 um, so inner
* strips are 0.33 um wide and end strips 0.31 um. At l=0.5 every strip is
* 0.29 um, as on a single finger. Per finger:
*
*   finger                        ad      pd      as      ps
*   group of 20, w=5 l=0.15       0.825   5.33    0.8975  5.86
*   group of 14, w=45 l=0.5       6.525   45.29   7.4571  51.76
*   single, w=5                   1.45    10.58   1.45    10.58
*   single, w=15 l=0.5            4.35    30.58   4.35    30.58

.subckt driver IN DRV VDRV VBD EN VDD VSS

* shunt feedback
* Rf is DC-coupled, so the drain sits at the device's own Vgs (0.8 to 0.9 V)
* at every supply and corner. A drain set by a resistor drop from VDD tracked
* the supply and peaked at 2.3 to 2.5 V at fast_cold.
xrf   DRV  IN   VSS sky130_fd_pr__res_high_po_2p85 l=2.9                                           $ 474 ohm, more lowers Rollett K near 1.9 GHz

* driver device
xm1   DRV  IN   VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.8975 pd=5.33 ps=5.86 m=100 mult=100  $ 500 um

* current reference
* The bias feeds xmr, and xmnr copies it into the pfet diode xmpr. Both sit
* inside the driver array, between two dummies of their own size. Every mirror
* device is drawn at l=0.5 because the output conductance of l=0.15 devices
* spread the driver's current over supply and process.
xmr   VBD  VBD  VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58             $ 160 uA at tt
xmnr  PREF VBD  VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdmr  VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
xdum  VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ array ends

* drain supply, 1:126 pfet mirror
* The carrier testbench at 2.4 GHz, on the extracted layout with a 160 uA
* reference, gives a driver current of 13.6 mA at slow_cold, 17.1 mA at
* slow_hot, 19.2 mA at tt and 20.2 mA at fast_cold (+3 dBm). EN low empties
* VBD, so the mirror and the driver carry no current in sleep.
* The fingers of xmps are three times as wide as xmpr, and both widths are in
* the model bin of w 7 to 100 um at l=0.5. The model still gives the wide
* fingers less current per um, and the driver_gain testbench's idle current
* is 0.8 to 1.5% below that of w=15 fingers.
xmpr  PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmps  VDRV PREF VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.5 ad=6.525 as=7.4571 pd=45.29 ps=51.76 m=42 mult=42  $ 1890 um, three groups of 14
xdmp  VDD  VDD  VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=2 mult=2
xcpr  PREF VDD      sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                          $ 0.8 pF, holds PREF at RF

* sleep clamp
* With EN low the bias empties VBD, but the diode xmpr alone lets PREF rise
* towards VDD only as fast as its own falling subthreshold current charges
* the mirror's 8 pF of gate, and xmps still fed about 120 uA into the driver
* 300 ns after EN fell. xmpc ties PREF to VDD in sleep, so the mirror is off
* within nanoseconds, and releases it with EN.
xmpc  PREF EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ minimum, PREF holds no DC in sleep
xcd   VDRV VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6                               $ 10.8 pF bypass
.ends driver
