power_stage_cds: drain capacitance and idle current of the power stage
* ==============================================================================
* power_stage_cds.sp  Drain capacitance at 2.4 GHz at quiescent bias
* ==============================================================================
* The power stage alone, biased by the bias block as in the amplifier, its
* drain on a DC source at the drain supply with a 1 V AC stimulus. As in
* network.sp, the gate input G is left open (the gate sits at VG through Rg),
* and the drain capacitance is the imaginary part of the drain admittance over
* 2 pi f. It is the Cds that Ld is tuned to at 2f0.

.param freq = 2.4e9
.csparam freq = {freq}

.include ../circuits/bias.spice
.include ../circuits/power_stage.spice

xbias   EN VDD 0 VG VBD bias
vdd     VDD 0 {vdd}
ven     EN 0 {vdd}
xps     G D VG 0 power_stage
vd      D 0 dc {vdd_pa} ac 1

.options num_threads=1

.control
op
let idle_ma = -i(vd) * 1e3
echo "idle_ma = $&idle_ma"
ac lin 1 $&freq $&freq
let cds_pf = imag(-i(vd)) / (2 * pi * $&freq) * 1e12
echo "cds_pf = $&cds_pf"
.endc
.end
