ccf_pa startup bench
* ==============================================================================
* startup.sp  Bias start-up after enable and after power-up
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

* The enable run holds the supplies up (up = 0) and steps EN. The power-up runs
* ramp both supplies from zero (up = 1) with EN tied to VDD through rtie.
.param up=0 tramp=1u ren=100 rtie=1e12

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    VDD    0      pwl(0 {vdd*(1-up)} {tramp} {vdd})
vpa    VPAS   0      pwl(0 {vdd_pa*(1-up)} {tramp} {vdd_pa})
llead  VPAS   VPL    1n
rlead  VPL    VPM    0.1
vipa   VPM    VDD_PA 0

* ------------------------------------------------------------------------------
* Enable, RF ports and the amplifier
* ------------------------------------------------------------------------------
ven    ENS    0      pwl(0 0 100n 0 100.1n {vdd})
ren    ENS    EN     {ren}
rtie   VDD    EN     {rtie}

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
save v(en) v(vdd) v(vpas) i(vipa) i(vdd) v(rfout) v(xdut.vg) v(xdut.vbd) v(xdut.xbias.ns)

* enable step
* The 50 ps step keeps an oscillation up to 10 GHz visible in v(rfout). The
* record ends 1.1 us after the edge, so a bias that never starts reads above
* the 1000 ns limit.
tran 50p 1.2u
wrdata startup.dat v(en) i(vipa) i(vdd) v(rfout) v(xdut.vg) v(xdut.vbd) v(xdut.xbias.ns)

* power-up ramps with EN tied high
alterparam up=1
alterparam ren=1e12
alterparam rtie=100
reset
tran 1n 3u
wrdata powerup_1us.dat v(vdd) v(vpas) i(vipa) v(xdut.xbias.ns)

alterparam tramp=100u
reset
tran 20n 102u
wrdata powerup_100us.dat v(vdd) v(vpas) i(vipa) v(xdut.xbias.ns)
.endc

.end
