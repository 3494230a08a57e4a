driver_gain: driver gain to the power-stage gate and idle current
* ==============================================================================
* driver_gain.sp  Small-signal driver gain and idle current, 2.4 GHz
* ==============================================================================

.include ../circuits/bias.spice
.include ../circuits/driver.spice
.include ../circuits/input_match.spice
.include ../circuits/interstage.spice
.include ../circuits/power_stage.spice
.include ../circuits/coil.spice

.param freq  = 2.4e9
.param tramp = 1u
.param tstop = 4u
.csparam freq  = {freq}
.csparam tstop = {tstop}

.options num_threads=1

* ------------------------------------------------------------------------------
* Source, input match and driver
* ------------------------------------------------------------------------------
vsrc    SRC   0     dc 0 ac 1
rsrc    SRC   RFIN  50
xim     RFIN  IN    0     input_match
xdut    IN    DRV   VDRV  VBD  VDDD  VDDD 0 driver

* ------------------------------------------------------------------------------
* Interstage and power-stage gate
* ------------------------------------------------------------------------------
xis     DRV   G     VDRV  0     interstage
xps     G     D     VG    0     power_stage
vpa     D     0     dc {vdd_pa} pwl(0 0 {tramp} {vdd_pa})

* ------------------------------------------------------------------------------
* Bias and supplies
* ------------------------------------------------------------------------------
* The driver's VDD has its own source, so its current is the driver's alone.
* The ramps serve the transient only, which starts from zero (uic).
xbias   EN    VDD   0     VG    VBD  bias
vdd     VDD   0     dc {vdd} pwl(0 0 {tramp} {vdd})
vddd    VDDD  0     dc {vdd} pwl(0 0 {tramp} {vdd})
ven     EN    0     dc {vdd} pwl(0 0 {tramp} {vdd})

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* The idle current comes from the end of a power-up transient, because an
* operating point can land in the bias core's zero state. The gain is printed
* only when the operating point of the AC run carries that same current.
.control
save i(vddd) v(g) v(src)
tran 2n $&tstop uic
meas tran idle_a avg i(vddd) from=3.5u to=4u
let idle_ma = -idle_a*1e3
echo "idle_ma = $&idle_ma"

op
let idle_op_ma = -i(vddd)*1e3
echo "idle_op_ma = $&idle_op_ma"

ac lin 1 $&freq $&freq
let gain_db = db(v(g)/v(src))
if abs(op1.idle_op_ma - tran1.idle_ma) < 0.02*tran1.idle_ma
  echo "gain_db = $&gain_db"
else
  echo "operating point of the AC run differs from the transient"
end
.endc
.end
