ccf_pa power-up bench
* ==============================================================================
* powerup.sp  Bias start-up after a supply ramp with EN tied high
* ==============================================================================

.include ../circuits/ccf_pa.spice
.include ../circuits/bias.spice
.include ../circuits/driver.spice
.include ../circuits/input_match.spice
.include ../circuits/interstage.spice
.include ../circuits/power_stage.spice
.include ../circuits/output_network.spice
.include ../circuits/coil.spice

.options num_threads=1

.param tramp=1u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    VDD    0      pwl(0 0 {tramp} {vdd})
vpa    VPAS   0      pwl(0 0 {tramp} {vdd_pa})
llead  VPAS   VPL    1n
rlead  VPL    VPM    0.1
vipa   VPM    VDD_PA 0

* ------------------------------------------------------------------------------
* Enable tied high, RF ports and the amplifier
* ------------------------------------------------------------------------------
rtie   VDD    EN     100

vin    RFS    0      0
rin    RFS    RFIN   50
rload  RFOUT  0      50

xdut RFIN RFOUT EN VDD VDD_PA 0 ccf_pa

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vpas) i(vipa) v(xdut.xbias.ns)

* 1 us ramp
tran 1n 3u
wrdata powerup_1us.dat v(vdd) v(vpas) i(vipa) v(xdut.xbias.ns)

* 100 us ramp
alterparam tramp=100u
reset
tran 20n 102u
wrdata powerup_100us.dat v(vdd) v(vpas) i(vipa) v(xdut.xbias.ns)
.endc

.end
