* ==============================================================================
* interstage.spice  High-pass L match from driver to power-stage gate
* ==============================================================================

.subckt interstage DRV G VDRV VSS

* driver drain feed
* DRV carries no added capacitance, so no driver current is spent charging it
* and the upper band gets more gate drive.
xlf   VDRV DRV  coil l=24n                                                 $ near a choke in band

* series C, shunt L at the gate
* xlg over-resonates the gate capacitance so that xcs brings the gate's
* 150 ohm down to the driver's load line. A smaller xlg lowers Rollett K at
* fast_cold near 2 GHz. A larger xcs flattens the drive across the band: at
* 1.8 pF the driver swung 0.3 V more at 2.7 GHz than at 2.1 GHz.
* xcgb is in series with xlg and makes the branch steeper with frequency,
* which over-resonates the gate at 2.1 GHz. At 19.8 pF its share is half of
* what 9.9 pF gave. That overdrive is not wasted: 12 pF took the gate swing
* at 2.1 GHz from 1.36 to 1.29 V and PAE there down by 1.2 points.
xcs   DRV  G    sky130_fd_pr__cap_mim_m3_1 w=29.81 l=29.81 m=4 mult=4       $ 7.2 pF, also the DC block
xlg   G    NB   coil l=2.35n
xcgb  NB   VSS  sky130_fd_pr__cap_mim_m3_1 w=30   l=30   m=11 mult=11     $ 19.8 pF, AC ground for xlg
.ends interstage
