network: harmonic loads of the output network with the drain capacitance
* ==============================================================================
* network.sp  Load at f0, 2f0 and 3f0 seen by the drain current
* ==============================================================================

.param freq = 2.4e9
.csparam freq = {freq}
.csparam fstop = {3*freq}

.include ../circuits/bias.spice
.include ../circuits/power_stage.spice
.include ../circuits/output_network.spice
.include ../circuits/coil.spice

* output network, driven at the drain, 50 ohm load
xon     DN RFOUT VDD_PA 0 output_network
vdn     DN 0 dc {vdd_pa} ac 1
vpa     VDD_PA 0 {vdd_pa}
rload   RFOUT 0 50

* power device at its quiescent bias, for the drain capacitance
xbias   EN VDD 0 VG VBD bias
vdd     VDD 0 {vdd}
ven     EN 0 {vdd}
xps     GP DP VG 0 power_stage
vdp     DP 0 dc {vdd_pa} ac 1

.options num_threads=1

.control
op
let idle_pa_ma = -i(vdp)*1e3
echo "idle_pa_ma = $&idle_pa_ma" > network.txt
ac lin 3 $&freq $&fstop
set wr_singlescale
set wr_vecnames
let y_net = -i(vdn)
let y_dev = -i(vdp)
wrdata network.dat y_net y_dev
echo "freq = $&freq" >> network.txt
.endc
.end
