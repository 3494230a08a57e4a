ccf_pa startup bench
* ==============================================================================
* startup.sp  Bias start-up after enable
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

.param tedge=100n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    VDD    0      {vdd}
vpa    VPAS   0      {vdd_pa}
llead  VPAS   VPL    1n
rlead  VPL    VPM    0.1
vipa   VPM    VDD_PA 0

* ------------------------------------------------------------------------------
* Enable, RF ports and the amplifier
* ------------------------------------------------------------------------------
ven    ENS    0      pwl(0 0 {tedge} 0 {tedge + 0.1n} {vdd})
ren    ENS    EN     100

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
* The record ends 1.1 us after the edge, so a bias that never starts reads
* above the 1000 ns limit. A 0.5 ns step follows the bias.
tran 0.5n 1.2u
wrdata startup.dat v(en) i(vipa) i(vdd) v(rfout) v(xdut.vg) v(xdut.vbd) v(xdut.xbias.ns)

* idle output
* The same edge again at a 50 ps step, which keeps an oscillation up to
* 10 GHz visible in v(rfout). Its last tenth, about 270 to 300 ns after the
* edge, is judged.
alterparam tedge=30n
reset
tran 50p 330n
wrdata idle.dat v(en) v(rfout)
.endc

.end
