* ==============================================================================
* driver.spice  Resistive-feedback common-source driver
* ==============================================================================
* Junction areas and perimeters are those of the kit's generator for groups of
* 20 fingers with the drain inside: per finger 0.825 um2 and 5.33 um of drain,
* 0.8975 um2 and 5.86 um of source. Single fingers carry 1.45 um2 and 10.58 um.

.subckt driver IN DRV VDRV VBD VDD VSS

* shunt feedback
* Rf is DC-coupled, so the drain sits at the device's own Vgs (0.8 to 0.9 V)
* at every supply and corner. A drain set by a resistor drop from VDD tracked
* the supply and peaked at 2.3 to 2.5 V at fast_cold.
xrf   DRV  IN   VSS sky130_fd_pr__res_high_po_2p85 l=2.9                                           $ 474 ohm

* driver device
xm1   DRV  IN   VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.8975 pd=5.33 ps=5.86 m=100 mult=100  $ 500 um

* current reference
* The bias feeds xmr, which sits inside the driver array with the dummies.
* xmnr copies it into the pfet diode xmpr.
xmr   VBD  VBD  VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58            $ 200 uA at tt
xmnr  PREF VBD  VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdum  VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* drain supply, 1:126 pfet mirror
* The source holds the driver's current at 20 to 29 mA over the corners (12
* mA at slow_cold, where the bias core's current is lowest). EN low empties
* VBD, so the mirror and the driver carry no current in sleep.
xmpr  PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmps  VDRV PREF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.825 as=0.9056 pd=5.33 ps=5.918 m=126 mult=126 $ 630 um, seven groups of 18
xdmp  VDD  VDD  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
xcpr  PREF VDD      sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                          $ 0.8 pF, holds PREF at RF
xcd   VDRV VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6                               $ 10.8 pF bypass
.ends driver
