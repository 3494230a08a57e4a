* ==============================================================================
* bias.spice  Constant-gm bias with enable and start-up
* ==============================================================================
* Each idle current is retuned by one multiplier. At tt a unit of xmpg gives
* about 0.25 mA in the power stage and a unit of xmpd about 0.6 mA in the
* driver. Every mirror unit is a pfet_01v8 w=4 l=1 at about 5 uA.
*
* Multiplied devices carry mult equal to m, so that the kit's mismatch model
* scales with the whole area and not with one unit.
*
* The core's nfets have four times the area that the currents need. Every
* mirror copies the core's spread into both idle currents. At the former
* sizes the driver's current moved by up to 7% over ten mismatch samples at
* tt. xmsd grows with xmn1, because it must still overcome xmsu at the lower
* gate voltage, or the kick stays on and sets the currents in place of xrs.
*
* xrs is n+ diffusion, whose +1.4e-3/K (poly: +0.5e-3/K) flattens the
* core's PTAT current, so the class-A driver keeps the current that the
* upper band edge needs at -40 C. The kit moves its width with the MOS
* corner, 3% between ss and ff at 3 um, and gives it no mismatch term.
*
* Currents and voltages in the comments are from operating points of this
* block with its power-stage and driver loads, at tt unless a range over the
* four corners is given.

.subckt bias EN VDD VSS VG VBD

* enable inverter
xmip  ENB EN  VDD VDD sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ minimum, ENB drives gates only
xmin  ENB EN  VSS VSS sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58               $ half the pfet for a mid-rail trip

* constant-gm core
xmp1  PG  PG  VDD VDD sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  mult=4  $ 5 uA a unit keeps Vsg near 1.25 V at ss, -40 C
xmp2  NA  PG  VDD VDD sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  mult=4  $ matches xmp1
xmn1  NA  NA  VSS VSS sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ weak inversion, so the current is PTAT over Rs
xmn2  PG  NA  NS  VSS sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64 mult=64 $ K = 4 against xmn1
xrs   NS  VSS VSS     sky130_fd_pr__res_generic_nd w=3 l=62.3                                                $ 22 uA a branch at tt

* start-up
* The kick stays on until the core runs and VG is close to its final value.
* Sensing VG alone fails on a slow supply ramp, where the kick can charge VG
* while the core is still off.
xmsu  X   ENB VDD VDD sky130_fd_pr__pfet_01v8      w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ 1.6 to 5 uA, lost to xmsd and xmsv once the core runs
xmsd  X   NA  XS  VSS sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8  mult=8  $ conducts only once the core runs, half of xmn1
xmsv  XS  VG  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58               $ tracks the power-stage replica, trips 0.18 to 0.37 V below the final VG
xmse  X   ENB VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ holds the kick off in sleep
xmst  PG  X   VSS VSS sky130_fd_pr__nfet_01v8      w=0.6  l=0.5  ad=0.174 as=0.174 pd=1.78 ps=1.78               $ pulls PG to 0.17 to 0.35 V while X is high

* driver reference held through the kick
* The kick pulls PG far below its final value, and the core relaxes for 30 to
* 100 ns after the kick ends, so every mirror overshoots. Through xmpd this
* took VBD to 1.5 V and, with the carrier applied, the driver's drain to 3.5 V.
* VBD is therefore held at VSS from the kick's start until KD has decayed
* through xrkd, about 60 ns after the kick ends, and then rises with the
* mirror near its final current.
xmxp  XB  X   VDD VDD sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ X inverted
xmxn  XB  X   VSS VSS sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkc  KD  XB  VDD VDD sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ charges KD while the kick is on
xckd  KD  VSS             sky130_fd_pr__cap_mim_m3_1 w=20   l=20                                                   $ 0.8 pF
xrkd  KD  VSS VSS         sky130_fd_pr__res_high_po_0p35 l=60                                                     $ 67 kohm, 54 ns with xckd
xmnk  VBD KD  VSS VSS sky130_fd_pr__nfet_01v8      w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58               $ sinks the kick current of xmpd

* sleep clamps
xmpe  PG  EN  VDD VDD sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ every mirror pfet off
xmne  NA  ENB VSS VSS sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ core held at zero current
xmns  NS  ENB VSS VSS sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ else NA falling drives NS below VSS
xmng  VG  ENB VSS VSS sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ empties VG in under 100 ns
xmnd  VBD ENB VSS VSS sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ driver gate to VSS

* power-stage gate bias
* The idle is set for the upper band edge, where the driver saturates and a
* wider conduction angle gives more output from the same gate swing. Rollett
* K near 1.8 GHz at the cold corners bounds it.
xmpg  VG  PG  VDD VDD sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=56 mult=56 $ 14.3 mA idle at tt, 10.8 to 15.6 mA over the corners
xcg   VG  VSS             sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2 mult=2                                                $ 2.5 pF, 27 ohm at 2.4 GHz, small against Rg

* driver gate bias
xmpd  VBD PG  VDD VDD sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 $ 160 uA, 19.4 mA in the driver at tt
xcd   VBD VSS             sky130_fd_pr__cap_mim_m3_1 w=20   l=20                                                   $ 0.8 pF, the driver's gate resistor blocks RF
.ends bias
