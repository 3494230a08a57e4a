stability: whole PA two-port and power-stage gate admittance at quiescent bias
* ==============================================================================
* stability.sp  Rollett K, Delta and gate conductance, 0.1 to 8 GHz
* ==============================================================================

.include ../circuits/ccf_pa.spice
.include ../circuits/bias.spice
.include ../circuits/driver.spice
.include ../circuits/input_match.spice
.include ../circuits/interstage.spice
.include ../circuits/power_stage.spice
.include ../circuits/output_network.spice
.include ../circuits/coil.spice

* device under test between two 50 ohm ports
xdut    RFIN RFOUT EN VDD VDD_PA 0 ccf_pa
vport1  RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2  RFOUT 0 dc 0 ac 1 portnum 2 z0 50

* supplies, VDD_PA through the package lead
vdd     VDD 0 {vdd}
vpa     VPA 0 {vdd_pa}
llead   VPA LEAD 1n
rlead   LEAD VDD_PA 0.1
ven     ENSRC 0 {vdd}
ren     ENSRC EN 100

* gate-admittance fixture
* A second power stage with its own output network, load, drain supply and
* bias, so that Rg returns into the same VG network as in the amplifier
* (bypass, mirror output and replica). An ideal VG here read the least gate
* conductance about 0.17 mS high.
* The gate is driven against a copy of the amplifier's VG, which has the same
* DC level and no AC during the gate sweep. A copy of the fixture's own VG
* would follow it and drive the gate in step.
xgbias  EN VDD 0 VGFIX VBDFIX bias
xgps    GFIX DFIX VGFIX 0 power_stage
xgon    DFIX OFIX PAFIX 0 output_network
rgload  OFIX 0 50
vpafix  PAFIX 0 {vdd_pa}
egcopy  VGCOPY 0 xdut.vg 0 1
vgate   GFIX VGCOPY dc 0 ac 0

.options num_threads=1

.control
op
let vg_v = v(xdut.vg)
echo "vg_v = $&vg_v" > stability.txt

sp dec 40 1e8 8e9
set wr_singlescale
set wr_vecnames
wrdata stability_s.dat S_1_1 S_1_2 S_2_1 S_2_2

alter vport1 acmag = 0
alter vport2 acmag = 0
alter vgate acmag = 1
ac dec 40 1e8 8e9
let y_gate = -i(vgate)
wrdata stability_y.dat y_gate
.endc
.end
