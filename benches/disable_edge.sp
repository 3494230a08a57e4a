disable_edge: whole PA, EN falling with the carrier still at RFIN
* ==============================================================================
* disable_edge.sp  Disable edge with the carrier applied
* ==============================================================================
* In sleep the carrier still swings the supply lead's current by about
* 60 uA peak, so the post script averages the supply current over whole
* carrier periods. The record runs 20 ns past the 300 ns row.

.param freq     = 2.4e9
.param pin_dbm  = 3
.param vsrc_pk  = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
.param tedge    = {40/freq}
.param tstop    = {tedge + 320n}
.param tstep    = {1/(freq*25)}
.csparam tstop  = {tstop}
.csparam tstep  = {tstep}

.include ../circuits/ccf_pa.spice
.include ../circuits/bias.spice
.include ../circuits/driver.spice
.include ../circuits/input_match.spice
.include ../circuits/interstage.spice
.include ../circuits/power_stage.spice
.include ../circuits/output_network.spice
.include ../circuits/coil.spice

xdut    RFIN RFOUT EN VDD VDD_PA 0 ccf_pa

* 50 ohm source and load, the carrier on from t = 0
vsrc    SRC 0 dc 0 sin(0 {vsrc_pk} {freq})
rsrc    SRC RFIN 50
rload   RFOUT 0 50

* supplies, VDD_PA through the package lead
vdd     VDD 0 {vdd}
vpa     VPA 0 {vdd_pa}
llead   VPA LEAD 1n
rlead   LEAD VDD_PA 0.1

* enable, high at the operating point
ven     ENSRC 0 pwl(0 {vdd} {tedge} {vdd} {tedge + 0.1n} 0)
ren     ENSRC EN 100

.options num_threads=1

.control
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata disable_edge.dat v(en) v(xdut.drv) v(xdut.vdrv) v(xdut.vbd) v(xdut.vg) i(vdd) i(vpa) v(rfout) v(xdut.xdrv.pref)
.endc
.end
