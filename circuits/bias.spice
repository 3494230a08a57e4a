* ==============================================================================
* bias.spice  Constant-gm bias with enable and start-up
* ==============================================================================
* Each idle current is retuned by one multiplier. At tt a unit of xmpg gives
* about 0.6 mA in the power stage and a unit of xmpd about 0.15 mA in the
* driver. Every mirror unit is a pfet_01v8 w=4 l=1 at about 5 uA.
*
* Multiplied devices carry mult equal to m, so that the kit's mismatch model
* scales with the whole area and not with one unit.

.subckt bias EN VDD VSS VG VBD

* enable inverter
xmip  ENB EN  VDD VDD sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=0.58 ps=0.58               $ drives four gates only
xmin  ENB EN  VSS VSS sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=0.58 ps=0.58               $ half the pfet for a mid-rail trip

* constant-gm core
xmp1  PG  PG  VDD VDD sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=0.58 ps=0.58 m=4  mult=4  $ 5 uA a unit keeps Vsg near 1.25 V at ss, -40 C
xmp2  NA  PG  VDD VDD sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=0.58 ps=0.58 m=4  mult=4  $ matches xmp1
xmn1  NA  NA  VSS VSS sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16  as=1.16  pd=0.58 ps=0.58 m=4  mult=4  $ weak inversion, current is kT/q ln(4) over Rs
xmn2  PG  NA  NS  VSS sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16  as=1.16  pd=0.58 ps=0.58 m=16 mult=16 $ K = 4 against xmn1
xrs   NS  VSS VSS     sky130_fd_pr__res_high_po    w=0.69 l=5.7                                                  $ about 20 uA a branch at tt

* start-up
xmsu  X   ENB VDD VDD sky130_fd_pr__pfet_01v8      w=0.42 l=8    ad=0.12  as=0.12  pd=0.58 ps=0.58               $ about 1 uA, overcome by xmsd and xmsv
xmsd  X   NA  XS  VSS sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16  as=1.16  pd=0.58 ps=0.58 m=2  mult=2  $ conducts only once the core runs
xmsv  XS  VG  VSS VSS sky130_fd_pr__nfet_01v8      w=6    l=0.5  ad=1.74  as=1.74  pd=0.58 ps=0.58               $ and VG has passed about 0.7 V
xmse  X   ENB VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=0.58 ps=0.58               $ holds the kick off in sleep
xmst  PG  X   VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.12  as=0.12  pd=0.58 ps=0.58               $ pulls PG to 0.25 to 0.5 V while X is high

* sleep clamps
xmpe  PG  EN  VDD VDD sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=0.58 ps=0.58               $ every mirror pfet off
xmne  NA  ENB VSS VSS sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=0.58 ps=0.58               $ core held at zero current
xmng  VG  ENB VSS VSS sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=0.58 ps=0.58               $ empties VG in about 20 ns
xmnd  VBD ENB VSS VSS sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=0.58 ps=0.58               $ driver gate to VSS

* power-stage gate bias
xmpg  VG  PG  VDD VDD sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=0.58 ps=0.58 m=8  mult=8  $ 40 uA for 4.8 mA idle at tt
xmrg  VG  VG  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5  ad=3.9   as=3.9   pd=0.78 ps=0.78               $ one finger of the power device
xcg   VG  VSS             sky130_fd_pr__cap_mim_m3_1 w=35   l=35                                                   $ 2.5 pF, 27 ohm at 2.4 GHz against Rg

* driver gate bias
xmpd  VBD PG  VDD VDD sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=0.58 ps=0.58 m=26 mult=26 $ 130 uA for 4 mA in 24 fingers at 1.2 V drain
xmrd  VBD VBD VSS VSS sky130_fd_pr__nfet_01v8      w=5    l=0.15 ad=1.45  as=1.45  pd=0.58 ps=0.58               $ one finger of the driver device
xcd   VBD VSS             sky130_fd_pr__cap_mim_m3_1 w=20   l=20                                                   $ 0.8 pF, the driver's gate resistor blocks RF
.ends bias
